etfuse resistances: fuses of fixed resistance either side of the threshold beside intact and open ones
.include $ROOT/spice/etfuse.spice
.include $ROOT/benches/pins.spi
.include $ROOT/benches/readpath.spi

* 0xA9 read as open, 7.0k, intact, 9.0k, 3.0k, open, 7.0k, 9.0k
* The threshold is Rcal through the trip point, about 7.3 kohm at fast_hot and 8.7 kohm at
* slow_cold, so 7.0k reads 0 and 9.0k reads 1 at every corner. Each is read right after an
* extreme fuse of the other sign, except fuse 7 (9.0k), which follows a 7.0k fuse. The
* margins here only give the expected bit.
.param intact=100 open=10Meg low=7.0k high=9.0k weak=3.0k
.param m0=1 m1=-1 m2=-1 m3=1 m4=-1 m5=1 m6=-1 m7=1
.param fixed0={open} fixed1={low} fixed2={intact} fixed3={high}
.param fixed4={weak} fixed5={open} fixed6={low} fixed7={high}
.param trim_ovr=0 trim_in=0
.param v_start=1 t_ramp=10n t_clock=50n t_reset=0.3u t_sample=1.06u t_stop=3.95u

.option method=trap reltol=1e-4 rshunt=1e12
.end

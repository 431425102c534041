etfuse fuses: intact and open fuses beside marginal ones, each marginal read right after an extreme one of the other sign
.include $ROOT/spice/etfuse.spice
.include $ROOT/benches/pins.spi
.include $ROOT/benches/readpath.spi

* 0x96 read as intact, +6 mV, open, -6 mV, open, -6 mV, intact, +6 mV
* An intact fuse is 100 ohm (a margin near -160 mV) and an open one 10 Mohm, which
* pulls ncom to the supply; their margins here only give the expected bit.
.param margin=0.006 intact=100 open=10Meg
.param m0=-1 m1={margin} m2=1 m3={-margin}
.param m4=1 m5={-margin} m6=-1 m7={margin}
.param fixed0={intact} fixed2={open} fixed4={open} fixed6={intact}
.param trim_ovr=0 trim_in=0
.param v_start=1 t_ramp=10n t_clock=50n t_reset=0.3u t_sample=1.06u t_stop=3.95u

.option method=trap reltol=1e-4 rshunt=1e12
.end

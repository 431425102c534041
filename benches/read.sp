etfuse read: supply ramp, reset, calibration and eight reads of 0x2B
.include $ROOT/spice/etfuse.spice
.include $ROOT/benches/pins.spi
.include $ROOT/benches/readpath.spi

.param margin=0.006
.param m0={margin} m1={margin} m2={-margin} m3={margin}
.param m4={-margin} m5={margin} m6={-margin} m7={-margin}
.param trim_ovr=0 trim_in=0
.param v_start=0 t_ramp=1u t_clock=1.05u t_reset=1.5u t_sample=2.26u t_stop=5.6u

.option method=trap reltol=1e-4 rshunt=1e12
.end

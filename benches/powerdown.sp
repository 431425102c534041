etfuse powerdown: pd during calibration is ignored, pd after valid keeps the data and cuts the supply
.include $ROOT/spice/etfuse.spice
.include $ROOT/benches/pins.spi
.include $ROOT/benches/readpath.spi

.param margin=0.006
.param m0={margin} m1={-margin} m2={-margin} m3={-margin}
.param m4={margin} m5={margin} m6={margin} m7={-margin}
.param trim_ovr=0 trim_in=0
.param v_start=1 t_ramp=10n t_clock=50n t_reset=0.3u t_sample=1.06u t_stop=4.6u
.param pd_pulse=1 t_pd_on=1.5u t_pd_off=1.8u pd_final=1 t_pd_final=4.0u

.option method=trap reltol=1e-4 rshunt=1e12
.end

etfuse mc: calibrate and read 0x4D at plus and minus margin, supply already up
.include $ROOT/spice/etfuse.spice
.include $ROOT/benches/pins.spi
.include $ROOT/benches/readpath.spi

.param margin=0.006
.param m0={margin} m1={-margin} m2={margin} m3={margin}
.param m4={-margin} m5={-margin} m6={margin} m7={-margin}
.param trim_ovr=0 trim_in=0

* with trim_ovr the controller skips calibration, so the reads and valid come ten cycles early
.param v_start=1 t_ramp=10n t_clock=50n t_reset=0.3u
.param t_sample=1.06u t_stop={3.95u - trim_ovr*1u}

* reltol of 2e-4 with KLU: over seeds 1 to 3 at each corner and both margins, every decision
* and code was unchanged and the margins at the strobe moved by 2.4 uV at most against
* reltol of 1e-4 (fifth cut)
.option method=trap reltol=2e-4 rshunt=1e12 klu
.end

etfuse supply step: 50 mV steps with 10 ns edges in calibration and in the reads of 0x4D
.include $ROOT/spice/etfuse.spice
.include $ROOT/benches/pins.spi
.include $ROOT/benches/readpath.spi

.param margin=0.006
.param m0={margin} m1={-margin} m2={margin} m3={margin}
.param m4={-margin} m5={-margin} m6={margin} m7={-margin}
.param trim_ovr=0 trim_in=0
.param v_start=1 t_ramp=10n t_clock=50n t_reset=0.3u t_sample=1.06u t_stop=3.95u

* The supply steps away from the corner's own end of the range and back, 100 ns before the
* strobe of the last calibration trial (2.15 us) and of read 2 (2.75 us), where pbias still
* lags the step at the strobe.
.param dv_cal={vdd < 1.2 ? 0.05 : -0.05} dv_read={-dv_cal}
.param t_step_cal=2.05u t_step_read=2.65u

* the calibration step still moves the branch currents at the end of read 0, so every fuse
* is sized from the settle cycles alone
.param second_sizing=0

.option method=trap reltol=1e-4 rshunt=1e12

.control
* margins at the strobe of the last trial before and after its step
let vmargin = v(xdut.ncom) - v(xdut.nref)
let v_lsb = 9
let v_before = 9
meas tran v_lsb find vmargin at=2.145u
meas tran v_before find vmargin at=1.945u
if v_lsb gt 8 or v_before gt 8
  echo "supply_step: no margin at the calibration strobes"
  quit 1
end
let step_cal_margin_mv = v_lsb * 1e3
let step_cal_before_mv = v_before * 1e3
echo "step_cal_margin_mv = $&step_cal_margin_mv"
echo "step_cal_before_mv = $&step_cal_before_mv"
.endc
.end

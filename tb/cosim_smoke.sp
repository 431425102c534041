* etfuse controller in d_cosim, closed loop around an ideal comparator model
* Rendered by tb/cosim_smoke.sh, which replaces @COSIM_LIBRARY@ by the absolute path of the library.

* clock and reset
* d_pwm starts low for (1 - duty) of a period, so rst_n is released at 1.5 us on
* a falling clock edge and the first rising edge after release is at 1.55 us.
vcontrol control 0 0.5
rcontrol control 0 1k
aclock control clk clock_source
.model clock_source d_pwm(cntl_array=[0 1] dc_array=[0.5 0.5] frequency=10e6
+ init_phase=0 rise_delay=100p fall_delay=100p)
areset control rst_n reset_source
.model reset_source d_pwm(cntl_array=[0 1] dc_array=[0.85 0.85] frequency=100e3
+ init_phase=0 rise_delay=100p fall_delay=100p)

* static inputs
vlow low 0 0
astatic [low low low low low low low] [pd trim_ovr t4 t3 t2 t1 t0] to_digital
.model to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=100p fall_delay=100p)

* controller
acontroller [clk rst_n q pd trim_ovr t4 t3 t2 t1 t0]
+ [s8 s7 s6 s5 s4 s3 s2 s1 s0 c4 c3 c2 c1 c0 round cmp_en eq pd_a valid cal_err
+ d7 d6 d5 d4 d3 d2 d1 d0] null controller
.model controller d_cosim simulation="@COSIM_LIBRARY@" delay=500p

* clock gate as sg13g2_lgcp_1
aclock_bar clk clk_bar inverter
.model inverter d_inverter(rise_delay=50p fall_delay=50p)
agate_latch cmp_en clk_bar null null gate null gate_latch
.model gate_latch d_dlatch(data_delay=100p enable_delay=100p set_delay=100p
+ reset_delay=100p rise_delay=50p fall_delay=50p ic=0)
astrobe [clk gate] strobe gate_and
.model gate_and d_and(rise_delay=100p fall_delay=100p)

* front end
* Offset 5.4 mV and step 1.5 mV (3.6 steps) trim to code 12 with a residue of
* -0.6 mV in the reads, and the fuses carry +6 mV or -6 mV for the pattern 0x1D.
aanalog [s7 s6 s5 s4 s3 s2 s1 s0 c4 c3 c2 c1 c0 round cmp_en eq strobe valid cal_err s8
+ d7 d6 d5 d4 d3 d2 d1 d0]
+ [a7 a6 a5 a4 a3 a2 a1 a0 ac4 ac3 ac2 ac1 ac0 around acmp aeq astrobe avalid acal as8
+ ad7 ad6 ad5 ad4 ad3 ad2 ad1 ad0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
bmargin margin 0 v = 5.4m
+ + 1.5m * (16*v(ac4) + 8*v(ac3) + 4*v(ac2) + 2*v(ac1) + v(ac0) - 16)
+ - 0.75m * v(around)
+ + 6m * (v(a0) - v(a1) + v(a2) + v(a3) + v(a4) - v(a5) - v(a6) - v(a7))
bdecide decide 0 v = u(v(margin))
adecide [decide] [decide_digital] to_digital
acomparator decide_digital strobe null null q null comparator
.model comparator d_dff(clk_delay=3n set_delay=3n reset_delay=3n rise_delay=100p
+ fall_delay=100p ic=0)

.options noinit
.save v(aeq) v(avalid) v(acmp) v(astrobe) v(as8) v(a0) v(acal) v(margin)
+ v(ac4) v(ac3) v(ac2) v(ac1) v(ac0)
+ v(ad7) v(ad6) v(ad5) v(ad4) v(ad3) v(ad2) v(ad1) v(ad0)

.control
tran 1n 6u 0 5n
let pass = 1

* outputs at the end
meas tran valid_end find v(avalid) at=5.9u
let code = 0
let data = 0
foreach name ac4 ac3 ac2 ac1 ac0
  meas tran bit find v($name) at=5.9u
  let code = 2 * code + (bit gt 0.5)
end
foreach name ad7 ad6 ad5 ad4 ad3 ad2 ad1 ad0
  meas tran bit find v($name) at=5.9u
  let data = 2 * data + (bit gt 0.5)
end
meas tran cal_err_end find v(acal) at=5.9u

* trial codes at the five calibration strobes
compose expected_trials values 16 8 12 14 13
let step = 0
foreach moment 2.55u 2.75u 2.95u 3.15u 3.35u
  let trial = 0
  foreach name ac4 ac3 ac2 ac1 ac0
    meas tran bit find v($name) at=$moment
    let trial = 2 * trial + (bit gt 0.5)
  end
  echo "trial at $moment = $&trial"
  if trial ne expected_trials[step]
    echo "check failed: trial code at $moment"
    let pass = 0
  end
  let step = step + 1
end

* sequence
meas tran valid_mid find v(avalid) at=4.95u
meas tran sel_cal_min min v(as8) from=0.1u to=3.39u
meas tran sel0_read min v(a0) from=3.45u to=3.55u
meas tran strobe_area integ v(astrobe) from=0 to=6u
meas tran enable_area integ v(acmp) from=0 to=6u
meas tran open_area integ v(aeq) from=1.5u to=6u
let opens = (4.5u - open_area) / 100n
let strobes = strobe_area / 50n
let enables = enable_area / 100n

if valid_end lt 0.5
  echo "check failed: valid never rose"
  let pass = 0
else
  meas tran t_valid when v(avalid)=0.5 rise=1
  print t_valid
  if t_valid lt 5.0u
    echo "check failed: valid early"
    let pass = 0
  end
  if t_valid gt 5.01u
    echo "check failed: valid late"
    let pass = 0
  end
end
if valid_mid gt 0.5
  echo "check failed: valid high at 4.95 us"
  let pass = 0
end
if sel_cal_min lt 0.5
  echo "check failed: sel[8] dropped during calibration"
  let pass = 0
end
if sel0_read lt 0.5
  echo "check failed: fuse 0 not selected in the first read"
  let pass = 0
end
if abs(strobes - 13) gt 0.1
  echo "check failed: strobe count"
  let pass = 0
end
if abs(enables - 13) gt 0.1
  echo "check failed: cmp_en pulse count"
  let pass = 0
end
if abs(opens - 13) gt 0.1
  echo "check failed: eq open time"
  let pass = 0
end
if code ne 12
  echo "check failed: code"
  let pass = 0
end
if data ne 29
  echo "check failed: data"
  let pass = 0
end
if cal_err_end gt 0.5
  echo "check failed: cal_err"
  let pass = 0
end

print code data strobes enables opens valid_end cal_err_end
if pass = 1
  echo "smoke = pass"
else
  echo "smoke = fail"
end
quit
.endc

.end

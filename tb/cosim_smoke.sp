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

* static inputs, margin 10 (low threshold)
vlow low 0 0
vhigh high 0 1
astatic [low low low low low low low high low] [pd trim_ovr t4 t3 t2 t1 t0 margin1 margin0] to_digital
.model to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=100p fall_delay=100p)

* controller
acontroller [clk rst_n q pd trim_ovr t4 t3 t2 t1 t0 margin1 margin0]
+ [s8 s7 s6 s5 s4 s3 s2 s1 s0 c4 c3 c2 c1 c0 round cmp_en eq pd_a im1 im0 valid cal_err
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
* -0.6 mV in the reads. Fuses 0 to 7 are 0.3, 0.7, 1.4, 2.8, 0.45, 0.9, 1.8 and
* 3.5 Rcal, and Rcal gives 160 mV at 20 uA. The fuse current is 20 uA scaled by
* scale, so the low threshold reads 0xEE where a normal read gives 0xCC, and
* imode away from 00 with Rcal selected moves calibration by 80 mV or more.
aanalog [s7 s6 s5 s4 s3 s2 s1 s0 c4 c3 c2 c1 c0 round cmp_en eq strobe valid cal_err s8
+ d7 d6 d5 d4 d3 d2 d1 d0 im1 im0 pd_a]
+ [a7 a6 a5 a4 a3 a2 a1 a0 ac4 ac3 ac2 ac1 ac0 around acmp aeq astrobe avalid acal as8
+ ad7 ad6 ad5 ad4 ad3 ad2 ad1 ad0 aim1 aim0 apd_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
bscale scale 0 v = 1 - 0.5 * v(aim0) + v(aim1)
bmargin margin 0 v = 5.4m
+ + 1.5m * (16*v(ac4) + 8*v(ac3) + 4*v(ac2) + 2*v(ac1) + v(ac0) - 16)
+ - 0.75m * v(around)
+ + 160m * (v(a0) * (0.3 * v(scale) - 1) + v(a1) * (0.7 * v(scale) - 1) + v(a2) * (1.4 * v(scale) - 1)
+ + v(a3) * (2.8 * v(scale) - 1) + v(a4) * (0.45 * v(scale) - 1) + v(a5) * (0.9 * v(scale) - 1)
+ + v(a6) * (1.8 * v(scale) - 1) + v(a7) * (3.5 * v(scale) - 1) + v(as8) * (v(scale) - 1))
bdecide decide 0 v = u(v(margin))
adecide [decide] [decide_digital] to_digital
acomparator decide_digital strobe null null q null comparator
.model comparator d_dff(clk_delay=3n set_delay=3n reset_delay=3n rise_delay=100p
+ fall_delay=100p ic=0)

.options noinit
.save v(aeq) v(avalid) v(acmp) v(astrobe) v(as8) v(a0) v(a7) v(acal) v(margin) v(aim1) v(aim0)
+ v(ac4) v(ac3) v(ac2) v(ac1) v(ac0)
+ v(ad7) v(ad6) v(ad5) v(ad4) v(ad3) v(ad2) v(ad1) v(ad0)

.control
* sequence timing
* Falling edges are counted from the release edge (edge 0): edges 0 and 1 wait
* for the synchroniser, 2 to 9 settle, 10 to 19 make the five trials and 20 to
* 35 the eight reads, and valid rises on the one after, 2 + 8 + 10 + 16 = 36
* periods after release (5.10 us). The last settle step, edges 8 to 9, strobes
* once at 2.35 us and its decision is dropped. Release and period follow the two
* d_pwm sources.
let period = 100n
let release = 1.5u
let synchroniser = 2
let settle = 8
let settle_strobes = 1
let trials = 5
let fuses = 8
let first_trial = synchroniser + settle
let first_read = first_trial + 2 * trials
let valid_edge = first_read + 2 * fuses
let valid_time = release + valid_edge * period
let valid_latest = valid_time + 10n

* measurement times
* The last trial's edge already selects fuse 0, so sel[8] is checked up to
* 10 ns before it.
let settle_step = release + (first_trial - 2) * period
let settle_step_end = settle_step + period
let settle_end = release + first_trial * period
let trial_strobes = release + (first_trial + 2 * vector(trials) + 0.5) * period
let calibration_end = release + (first_read - 1) * period - 10n
let read_strobe = release + (first_read + 0.5) * period
let read_open = read_strobe - period
let reads_end = release + (valid_edge - 1) * period
let valid_before = valid_time - period / 2
let stop = valid_time + 9 * period
let end_time = stop - period
let run_length = stop - release

* reset levels of every output, 100 ns before release
set reset_high = ( as8 ac4 around aeq )
set reset_low = ( a7 a6 a5 a4 a3 a2 a1 a0 ac3 ac2 ac1 ac0 acmp apd_a aim1 aim0 avalid acal
+ ad7 ad6 ad5 ad4 ad3 ad2 ad1 ad0 )
save $reset_high $reset_low
let reset_time = release - 100n
let reset_supply = 1

tran 1n $&stop 0 5n
source $ROOT/benches/reset_check.ngs
let pass = 1

* Every measure starts from -1, which none of them can give, and is tested
* before use, because a failed meas keeps the value its vector had before.

* outputs at the end
let valid_end = -1
meas tran valid_end find v(avalid) at=$&end_time
if valid_end lt 0
  echo "check failed: no value of valid at the end"
  let pass = 0
end
let code = 0
let data = 0
foreach name ac4 ac3 ac2 ac1 ac0
  let bit = -1
  meas tran bit find v($name) at=$&end_time
  if bit lt 0
    echo "check failed: no value of $name at the end"
    let pass = 0
  end
  let code = 2 * code + (bit gt 0.5)
end
foreach name ad7 ad6 ad5 ad4 ad3 ad2 ad1 ad0
  let bit = -1
  meas tran bit find v($name) at=$&end_time
  if bit lt 0
    echo "check failed: no value of $name at the end"
    let pass = 0
  end
  let data = 2 * data + (bit gt 0.5)
end
let cal_err_end = -1
meas tran cal_err_end find v(acal) at=$&end_time
if cal_err_end lt 0
  echo "check failed: no value of cal_err at the end"
  let pass = 0
end

* trial codes at the five calibration strobes
compose expected_trials values 16 8 12 14 13
let step = 0
while step lt trials
  let moment = trial_strobes[step]
  let trial = 0
  foreach name ac4 ac3 ac2 ac1 ac0
    let bit = -1
    meas tran bit find v($name) at=$&moment
    if bit lt 0
      echo "check failed: no value of $name at $&moment"
      let pass = 0
    end
    let trial = 2 * trial + (bit gt 0.5)
  end
  echo "trial at $&moment = $&trial"
  if trial ne expected_trials[step]
    echo "check failed: trial code at $&moment"
    let pass = 0
  end
  let step = step + 1
end

* sequence
let valid_mid = -1
meas tran valid_mid find v(avalid) at=$&valid_before
let sel_cal_min = -1
meas tran sel_cal_min min v(as8) from=0.1u to=$&calibration_end
let sel0_read = -1
meas tran sel0_read min v(a0) from=$&read_open to=$&read_strobe
let strobe_area = -1
meas tran strobe_area integ v(astrobe) from=0 to=$&stop
let enable_area = -1
meas tran enable_area integ v(acmp) from=0 to=$&stop
let open_area = -1
meas tran open_area integ v(aeq) from=$&release to=$&stop
if valid_mid lt 0 or sel_cal_min lt 0 or sel0_read lt 0 or strobe_area lt 0 or enable_area lt 0 or open_area lt 0
  echo "check failed: a sequence measure gave no value"
  let pass = 0
end
let opens = (run_length - open_area) / period
let strobes = strobe_area / (period / 2)
let enables = enable_area / period

* settle strobe, alone in the settle phase and inside its last step
let settle_strobe_area = -1
meas tran settle_strobe_area integ v(astrobe) from=$&release to=$&settle_end
let settle_enable_area = -1
meas tran settle_enable_area integ v(acmp) from=$&release to=$&settle_end
let settle_open_area = -1
meas tran settle_open_area integ v(aeq) from=$&release to=$&settle_end
let step_strobe_area = -1
meas tran step_strobe_area integ v(astrobe) from=$&settle_step to=$&settle_step_end
let step_enable_area = -1
meas tran step_enable_area integ v(acmp) from=$&settle_step to=$&settle_step_end
let step_open_area = -1
meas tran step_open_area integ v(aeq) from=$&settle_step to=$&settle_step_end
if settle_strobe_area lt 0 or settle_enable_area lt 0 or settle_open_area lt 0
  echo "check failed: a settle measure gave no value"
  let pass = 0
end
if step_strobe_area lt 0 or step_enable_area lt 0 or step_open_area lt 0
  echo "check failed: a settle step measure gave no value"
  let pass = 0
end
let settle_strobes_seen = settle_strobe_area / (period / 2)
let settle_enables = settle_enable_area / period
let settle_opens = (settle_end - release - settle_open_area) / period
let step_strobes = step_strobe_area / (period / 2)
let step_enables = step_enable_area / period
let step_opens = (period - step_open_area) / period

if valid_end lt 0.5
  echo "check failed: valid never rose"
  let pass = 0
else
  let t_valid = -1
  meas tran t_valid when v(avalid)=0.5 rise=1
  print t_valid
  if t_valid lt 0
    echo "check failed: no time of valid"
    let pass = 0
  end
  if t_valid lt valid_time
    echo "check failed: valid early"
    let pass = 0
  end
  if t_valid gt valid_latest
    echo "check failed: valid late"
    let pass = 0
  end
end
if valid_mid gt 0.5
  echo "check failed: valid high half a cycle before its edge"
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
if abs(strobes - settle_strobes - trials - fuses) gt 0.1
  echo "check failed: strobe count"
  let pass = 0
end
if abs(enables - settle_strobes - trials - fuses) gt 0.1
  echo "check failed: cmp_en pulse count"
  let pass = 0
end
if abs(opens - settle_strobes - trials - fuses) gt 0.1
  echo "check failed: eq open time"
  let pass = 0
end
if abs(settle_strobes_seen - settle_strobes) gt 0.1 or abs(step_strobes - settle_strobes) gt 0.1
  echo "check failed: settle strobe"
  let pass = 0
end
if abs(settle_enables - settle_strobes) gt 0.1 or abs(step_enables - settle_strobes) gt 0.1
  echo "check failed: settle cmp_en pulse"
  let pass = 0
end
if abs(settle_opens - settle_strobes) gt 0.1 or abs(step_opens - settle_strobes) gt 0.1
  echo "check failed: settle eq open time"
  let pass = 0
end
if code ne 12
  echo "check failed: code"
  let pass = 0
end
if data ne 238
  echo "check failed: data"
  let pass = 0
end

* imode: 10 from the edge that selects fuse 0 to the edge that leaves fuse 7, 00 elsewhere
let imode1_before = -1
meas tran imode1_before max v(aim1) from=0 to=$&calibration_end
let imode1_reads = -1
meas tran imode1_reads min v(aim1) from=$&read_open to=$&reads_end
let imode1_end = -1
meas tran imode1_end find v(aim1) at=$&end_time
let imode0_max = -1
meas tran imode0_max max v(aim0) from=0 to=$&stop
let imode_rise = -1
meas tran imode_rise when v(aim1)=0.5 rise=1
let sel0_rise = -1
meas tran sel0_rise when v(a0)=0.5 rise=1
let imode_fall = -1
meas tran imode_fall when v(aim1)=0.5 fall=1
let sel7_fall = -1
meas tran sel7_fall when v(a7)=0.5 fall=1
if imode1_before lt 0 or imode1_reads lt 0 or imode1_end lt 0 or imode0_max lt 0
  echo "check failed: an imode measure gave no value"
  let pass = 0
end
if imode_rise lt 0 or sel0_rise lt 0 or imode_fall lt 0 or sel7_fall lt 0
  echo "check failed: an imode edge was not found"
  let pass = 0
end
if imode1_before gt 0.5 or imode1_end gt 0.5 or imode0_max gt 0.5
  echo "check failed: imode away from 00 outside the reads"
  let pass = 0
end
if imode1_reads lt 0.5
  echo "check failed: imode not 10 through the reads"
  let pass = 0
end
if abs(imode_rise - sel0_rise) gt 1n or abs(imode_fall - sel7_fall) gt 1n
  echo "check failed: imode not on the edges of the first and last read"
  let pass = 0
end
let imode_skew_ns = max(abs(imode_rise - sel0_rise), abs(imode_fall - sel7_fall)) * 1e9
if cal_err_end gt 0.5
  echo "check failed: cal_err"
  let pass = 0
end

print code data strobes enables opens valid_end cal_err_end
print imode1_before imode1_reads imode1_end imode0_max imode_skew_ns
print settle_strobes_seen settle_enables settle_opens step_strobes step_enables step_opens
if pass = 1
  echo "smoke = pass"
else
  echo "smoke = fail"
end
quit
.endc

.end

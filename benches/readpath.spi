* etfuse read, mc and powerdown control: fuses sized at the end of settle, then data, margins and currents
* parameters as node voltages, so the control block can read them
Vpar_m0 par_m0 0 {m0}
Vpar_m1 par_m1 0 {m1}
Vpar_m2 par_m2 0 {m2}
Vpar_m3 par_m3 0 {m3}
Vpar_m4 par_m4 0 {m4}
Vpar_m5 par_m5 0 {m5}
Vpar_m6 par_m6 0 {m6}
Vpar_m7 par_m7 0 {m7}
* fixed fuse resistances (intact or open), where nonzero, in place of a size from the margin
.param fixed0=0 fixed1=0 fixed2=0 fixed3=0 fixed4=0 fixed5=0 fixed6=0 fixed7=0
Vpar_f0 par_f0 0 {fixed0}
Vpar_f1 par_f1 0 {fixed1}
Vpar_f2 par_f2 0 {fixed2}
Vpar_f3 par_f3 0 {fixed3}
Vpar_f4 par_f4 0 {fixed4}
Vpar_f5 par_f5 0 {fixed5}
Vpar_f6 par_f6 0 {fixed6}
Vpar_f7 par_f7 0 {fixed7}
Vpar_vdd par_vdd 0 {vdd}
Vpar_stop par_stop 0 {t_stop}
Vpar_sample par_sample 0 {t_sample}
Vpar_pd par_pd 0 {pd_final}
Vpar_pd_time par_pd_time 0 {t_pd_final}
Vpar_ovr par_ovr 0 {trim_ovr}
.param second_sizing=1
Vpar_second par_second 0 {second_sizing}
.param gear=0
Vpar_gear par_gear 0 {gear}

* time and high level of the controller's reset check, 100 ns before reset release
.csparam reset_time={t_reset - 100n} reset_supply={vdd}

* one stop in the first marginal fuse's read, disarmed at its pause
Varm_second arm_second 0 1

* the calibration resistor's value at this corner, from a bench copy of it without mismatch,
* drawn as it is: two series strips of 3.25u x 49.92u
Icopy 0 copy_top 20u
XRcopy1 copy_top copy_mid 0 rppd w=3.25u l=49.92u b=0 mm_ok=0
XRcopy2 copy_mid 0 0 rppd w=3.25u l=49.92u b=0 mm_ok=0

.control
source $ROOT/benches/etfuse_reset.ngs
* the run stops in the settle cycles, 90 ns before their own strobe, the quietest point with
* the calibration resistor selected, and sizes the fuses from it
save v(par_stop) v(par_sample) v(par_gear)
op
let stop = v(par_stop)
let sample = v(par_sample)
* gear=1 comes from the runner (etfuse.spice.run), which reruns a deck once with it after
* a "timestep too small" stop under the deck's own trapezoidal integration
let gear_op = v(par_gear)
if gear_op gt 0.5
  option method=gear
end
echo "gear = $&gear_op"
set t_stop = "$&stop"
set t_sample = "$&sample"
destroy all
save v(par_pd) v(par_pd_time) v(par_vdd) v(par_m0) v(par_m1) v(par_m2) v(par_m3) v(par_m4) v(par_m5) v(par_m6) v(par_m7)
save v(par_f0) v(par_f1) v(par_f2) v(par_f3) v(par_f4) v(par_f5) v(par_f6) v(par_f7)
save v(xdut.ncom) v(xdut.nref) v(xdut.xfront.rcal) v(xdut.sel8) v(copy_top) v(par_ovr) v(par_second) v(arm_second)
save i(vam0) i(vam1) i(vam2) i(vam3) i(vam4) i(vam5) i(vam6) i(vam7)
save v(fuse0) v(fuse1) v(fuse2) v(fuse3) v(fuse4) v(fuse5) v(fuse6) v(fuse7)
save v(valid) v(cal_err) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.q) v(xdut.strobe)
save v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7) i(vsup)
save $reset_high $reset_low
stop when time = $t_sample
tran 1n $t_stop 0 5n
source $ROOT/benches/reset_check.ngs
let supply = v(par_vdd)[0]
let m = vector(8)
let m[0] = v(par_m0)[0]
let m[1] = v(par_m1)[0]
let m[2] = v(par_m2)[0]
let m[3] = v(par_m3)[0]
let m[4] = v(par_m4)[0]
let m[5] = v(par_m5)[0]
let m[6] = v(par_m6)[0]
let m[7] = v(par_m7)[0]
let last = length(time) - 1
let copy_resistance = v(copy_top)[last] / 20u
let cell_current = v(xdut.xfront.rcal)[last] / copy_resistance
let switch_drop = v(xdut.ncom)[last] - v(xdut.xfront.rcal)[last]
let reference = v(xdut.nref)[last]
let selected = v(xdut.sel8)[last]
if selected lt supply/2
  echo "bench_error = 1"
  quit 1
end

* the input that calibration nulls, Rcal against Rref with their switches and mirror branches
let cal_margin_mv = (v(xdut.ncom)[last] - v(xdut.nref)[last]) * 1e3
echo "cal_margin_mv = $&cal_margin_mv"

let fixed = vector(8)
let fixed[0] = v(par_f0)[0]
let fixed[1] = v(par_f1)[0]
let fixed[2] = v(par_f2)[0]
let fixed[3] = v(par_f3)[0]
let fixed[4] = v(par_f4)[0]
let fixed[5] = v(par_f5)[0]
let fixed[6] = v(par_f6)[0]
let fixed[7] = v(par_f7)[0]
* First pass: every marginal fuse from the copy's value, which misses the calibration
* resistor's own mismatch draw (about 0.1 %, or 0.2 mV at the fuse node).
let sized = (reference + m - switch_drop) / cell_current
let rfuse = (fixed gt 0) * fixed + (fixed le 0) * sized
let k = 0
while k < 8
  let value = rfuse[k]
  alter rf$&k = $&value
  let k = k + 1
end

* Second pass, 2 to 8 ns before the first marginal fuse's read ends (a window longer than the
* 5 ns step limit): that fuse's own current and
* switch drop, settled, size every later marginal fuse. Earlier in the read, ncom still
* charges its 0.5 pF, which put the measured current 0.06 % high 60 ns after the select.
* It runs only where that read follows the calibration or another marginal fuse, since an
* intact or open fuse before it, or a supply step (second_sizing 0), leaves pbias and so the
* branch currents still moving at its end.
let first = -1
let k = 7
while k ge 0
  if fixed[k] le 0
    let first = k
  end
  let k = k - 1
end
let quiet = v(par_second)[0] gt 0.5
if first gt 0
  if fixed[first - 1] gt 0
    let quiet = 0
  end
end
if first ge 0 and quiet
  let read_start = 1.2u - v(par_ovr)[0] * 1u
  let t_second = v(par_sample)[0] + read_start + 132n + first * 200n
  let t_second_end = t_second + 6n
  stop when time ge $&t_second when time lt $&t_second_end when v(arm_second) gt 0.5
  resume
  alter varm_second dc = 0
  let last = length(time) - 1
  let pins = vector(8)
  let pins[0] = v(fuse0)[last]
  let pins[1] = v(fuse1)[last]
  let pins[2] = v(fuse2)[last]
  let pins[3] = v(fuse3)[last]
  let pins[4] = v(fuse4)[last]
  let pins[5] = v(fuse5)[last]
  let pins[6] = v(fuse6)[last]
  let pins[7] = v(fuse7)[last]
  let currents = vector(8)
  let currents[0] = i(vam0)[last]
  let currents[1] = i(vam1)[last]
  let currents[2] = i(vam2)[last]
  let currents[3] = i(vam3)[last]
  let currents[4] = i(vam4)[last]
  let currents[5] = i(vam5)[last]
  let currents[6] = i(vam6)[last]
  let currents[7] = i(vam7)[last]
  let selects = vector(8)
  let selects[0] = v(xdut.sel0)[last]
  let selects[1] = v(xdut.sel1)[last]
  let selects[2] = v(xdut.sel2)[last]
  let selects[3] = v(xdut.sel3)[last]
  let selects[4] = v(xdut.sel4)[last]
  let selects[5] = v(xdut.sel5)[last]
  let selects[6] = v(xdut.sel6)[last]
  let selects[7] = v(xdut.sel7)[last]
  let on_time = time[last]
  if selects[first] lt supply/2 or on_time lt t_second - 1n
    echo "bench: fuse $&first is not selected at the second sizing"
    echo "bench_error = 1"
    quit 1
  end
  let fuse_current = currents[first]
  let fuse_drop = v(xdut.ncom)[last] - pins[first]
  let sizing_error_pct = (fuse_current / cell_current - 1) * 100
  echo "sizing_error_pct = $&sizing_error_pct"
  let cell_current = fuse_current
  let switch_drop = fuse_drop
  let reference = v(xdut.nref)[last]
  let sized = (reference + m - switch_drop) / cell_current
  let k = first + 1
  while k < 8
    if fixed[k] le 0
      let value = sized[k]
      alter rf$&k = $&value
    end
    let k = k + 1
  end
end
let cell_current_ua = cell_current * 1e6
let switch_drop_mv = switch_drop * 1e3
echo "cell_current_ua = $&cell_current_ua"
echo "switch_drop_mv = $&switch_drop_mv"
resume

* the transient must reach its stop
let last = length(time) - 1
let t_reached = time[last]
if t_reached lt $t_stop - 1p
  echo "bench: the transient ended at $&t_reached s, short of its stop at $t_stop s"
  quit 1
end

let supply = v(par_vdd)[0]
let half = supply/2
let m = vector(8)
let m[0] = v(par_m0)[0]
let m[1] = v(par_m1)[0]
let m[2] = v(par_m2)[0]
let m[3] = v(par_m3)[0]
let m[4] = v(par_m4)[0]
let m[5] = v(par_m5)[0]
let m[6] = v(par_m6)[0]
let m[7] = v(par_m7)[0]
let last = length(time) - 1

* data, code and flags at the end
let bit = vector(8)
let bit[0] = v(data0)[last] gt half
let bit[1] = v(data1)[last] gt half
let bit[2] = v(data2)[last] gt half
let bit[3] = v(data3)[last] gt half
let bit[4] = v(data4)[last] gt half
let bit[5] = v(data5)[last] gt half
let bit[6] = v(data6)[last] gt half
let bit[7] = v(data7)[last] gt half
let expected = m gt 0
let valid_end = v(valid)[last] gt half
let errors = mean(abs(bit - expected)) * 8
if valid_end lt 1
  let errors = 8
end
let data_word = bit[0] + 2*bit[1] + 4*bit[2] + 8*bit[3] + 16*bit[4] + 32*bit[5] + 64*bit[6] + 128*bit[7]
let code = (v(trim0)[last] gt half) + 2*(v(trim1)[last] gt half) + 4*(v(trim2)[last] gt half) + 8*(v(trim3)[last] gt half) + 16*(v(trim4)[last] gt half)
let cal_error = v(cal_err)[last] gt half
echo "data_errors = $&errors"
echo "misread = $&errors"
echo "valid = $&valid_end"
echo "data = $&data_word"
echo "trim_code = $&code"
echo "cal_err = $&cal_error"
let bit_0 = bit[0]
echo "bit0 = $&bit_0"
let bit_1 = bit[1]
echo "bit1 = $&bit_1"
let bit_2 = bit[2]
echo "bit2 = $&bit_2"
let bit_3 = bit[3]
echo "bit3 = $&bit_3"
let bit_4 = bit[4]
echo "bit4 = $&bit_4"
let bit_5 = bit[5]
echo "bit5 = $&bit_5"
let bit_6 = bit[6]
echo "bit6 = $&bit_6"
let bit_7 = bit[7]
echo "bit7 = $&bit_7"

* power-up time and read current
meas tran t_valid when v(valid)=half rise=1
let t_valid_us = t_valid * 1e6
echo "t_valid_us = $&t_valid_us"
let read_start = t_valid - 1.6u
meas tran i_read avg i(vsup) from=$&read_start to=$&t_valid
let idd_read_ua = -i_read * 1e6
echo "idd_read_ua = $&idd_read_ua"

* margins as the preamp sees them 5 ns before each strobe, and at the end of each read,
* where the latch's decision has already kicked the inputs
meas tran t_sel0 when v(xdut.sel0)=half fall=1
meas tran t_sel1 when v(xdut.sel1)=half fall=1
meas tran t_sel2 when v(xdut.sel2)=half fall=1
meas tran t_sel3 when v(xdut.sel3)=half fall=1
meas tran t_sel4 when v(xdut.sel4)=half fall=1
meas tran t_sel5 when v(xdut.sel5)=half fall=1
meas tran t_sel6 when v(xdut.sel6)=half fall=1
meas tran t_sel7 when v(xdut.sel7)=half fall=1
let t_end = vector(8)
let t_end[0] = t_sel0
let t_end[1] = t_sel1
let t_end[2] = t_sel2
let t_end[3] = t_sel3
let t_end[4] = t_sel4
let t_end[5] = t_sel5
let t_end[6] = t_sel6
let t_end[7] = t_sel7
* each select falls on the edge that registers q, 50 ns after its strobe
let t_strobe = t_end - 50n
let vmargin = v(xdut.ncom) - v(xdut.nref)
let t_settled0 = t_end[0] - 3n
let t_probe0 = t_strobe[0] - 5n
meas tran v_settled0 find vmargin at=$&t_settled0
meas tran v_strobe0 find vmargin at=$&t_probe0
let margin0_mv = v_strobe0 * 1e3
let settled_margin0_mv = v_settled0 * 1e3
echo "margin0_mv = $&margin0_mv"
echo "settled_margin0_mv = $&settled_margin0_mv"
let t_settled1 = t_end[1] - 3n
let t_probe1 = t_strobe[1] - 5n
meas tran v_settled1 find vmargin at=$&t_settled1
meas tran v_strobe1 find vmargin at=$&t_probe1
let margin1_mv = v_strobe1 * 1e3
let settled_margin1_mv = v_settled1 * 1e3
echo "margin1_mv = $&margin1_mv"
echo "settled_margin1_mv = $&settled_margin1_mv"
let t_settled2 = t_end[2] - 3n
let t_probe2 = t_strobe[2] - 5n
meas tran v_settled2 find vmargin at=$&t_settled2
meas tran v_strobe2 find vmargin at=$&t_probe2
let margin2_mv = v_strobe2 * 1e3
let settled_margin2_mv = v_settled2 * 1e3
echo "margin2_mv = $&margin2_mv"
echo "settled_margin2_mv = $&settled_margin2_mv"
let t_settled3 = t_end[3] - 3n
let t_probe3 = t_strobe[3] - 5n
meas tran v_settled3 find vmargin at=$&t_settled3
meas tran v_strobe3 find vmargin at=$&t_probe3
let margin3_mv = v_strobe3 * 1e3
let settled_margin3_mv = v_settled3 * 1e3
echo "margin3_mv = $&margin3_mv"
echo "settled_margin3_mv = $&settled_margin3_mv"
let t_settled4 = t_end[4] - 3n
let t_probe4 = t_strobe[4] - 5n
meas tran v_settled4 find vmargin at=$&t_settled4
meas tran v_strobe4 find vmargin at=$&t_probe4
let margin4_mv = v_strobe4 * 1e3
let settled_margin4_mv = v_settled4 * 1e3
echo "margin4_mv = $&margin4_mv"
echo "settled_margin4_mv = $&settled_margin4_mv"
let t_settled5 = t_end[5] - 3n
let t_probe5 = t_strobe[5] - 5n
meas tran v_settled5 find vmargin at=$&t_settled5
meas tran v_strobe5 find vmargin at=$&t_probe5
let margin5_mv = v_strobe5 * 1e3
let settled_margin5_mv = v_settled5 * 1e3
echo "margin5_mv = $&margin5_mv"
echo "settled_margin5_mv = $&settled_margin5_mv"
let t_settled6 = t_end[6] - 3n
let t_probe6 = t_strobe[6] - 5n
meas tran v_settled6 find vmargin at=$&t_settled6
meas tran v_strobe6 find vmargin at=$&t_probe6
let margin6_mv = v_strobe6 * 1e3
let settled_margin6_mv = v_settled6 * 1e3
echo "margin6_mv = $&margin6_mv"
echo "settled_margin6_mv = $&settled_margin6_mv"
let t_settled7 = t_end[7] - 3n
let t_probe7 = t_strobe[7] - 5n
meas tran v_settled7 find vmargin at=$&t_settled7
meas tran v_strobe7 find vmargin at=$&t_probe7
let margin7_mv = v_strobe7 * 1e3
let settled_margin7_mv = v_settled7 * 1e3
echo "margin7_mv = $&margin7_mv"
echo "settled_margin7_mv = $&settled_margin7_mv"

* latch output in mid-evaluation and at the registering edge, fuse 0 reads 1 and fuse 1 reads 0
let t_mid = t_strobe + 25n
let t_register = t_strobe + 50n
let t_mid0 = t_mid[0]
let t_mid1 = t_mid[1]
let t_register0 = t_register[0]
let t_register1 = t_register[1]
meas tran q_mid_a find v(xdut.q) at=$&t_mid0
meas tran q_reg_a find v(xdut.q) at=$&t_register0
meas tran q_mid_b find v(xdut.q) at=$&t_mid1
meas tran q_reg_b find v(xdut.q) at=$&t_register1
let q_mid_fuse0 = q_mid_a gt half
let q_register_fuse0 = q_reg_a gt half
let q_mid_fuse1 = q_mid_b gt half
let q_register_fuse1 = q_reg_b gt half
echo "q_mid_fuse0 = $&q_mid_fuse0"
echo "q_register_fuse0 = $&q_register_fuse0"
echo "q_mid_fuse1 = $&q_mid_fuse1"
echo "q_register_fuse1 = $&q_register_fuse1"

* supply current in power-down, averaged over the last 200 ns
let pd_asserted = v(par_pd)[0]
if pd_asserted gt 0.5
  let pd_from = v(par_pd_time)[0] + 0.4u
  let pd_to = time[last]
  meas tran i_pd avg i(vsup) from=$&pd_from to=$&pd_to
  let idd_pd_ua = -i_pd * 1e6
  echo "idd_pd_ua = $&idd_pd_ua"
end
rusage all
.endc

etfuse controller leakage: the controller as gates on the kit's cells, in power-down after valid
.include $ROOT/build/gates/etfuse_ctrl_gates.spice
.include $ROOT/build/gates/etfuse_ctrl_gates_state.spice

* d_cosim draws no current, so the controller's share of the power-down current is found here.
* Reaching power-down through the whole sequence is too slow here (one microsecond of the
* sequence took 300 s of one core), so the always-on flops start in the state it leaves: valid
* copied (held), pd and pd_a high, code 13 and data 0x1D kept, cal_err low. The sequencer
* is behind its header, and its supply settles during the transient.
.param state_reset_pipe0=1 state_reset_pipe1=1 state_held=1 state_pd_sampled=1 state_pd_a=1
.param state_cal_err=0
.param state_code4=0 state_code3=1 state_code2=1 state_code1=0 state_code0=1
.param state_data7=0 state_data6=0 state_data5=0 state_data4=1
.param state_data3=1 state_data2=1 state_data1=0 state_data0=1

* supply, with the controller's ammeter
Vsup vdd 0 {vdd}
Vctrl vdd rail 0

* the clock held high by the top while pd and pd_a are high, rst_n and pd high, q low
Vclock clk_pin 0 0
Xclock clk pd pd_a clk_pin vdd 0 sg13g2_a21o_1
Vreset rst_n 0 {vdd}
Vpd pd 0 {vdd}
Vq q 0 0

* ports in name order: cal_err clk cmp_en code data eq imode margin pd pd_a q round rst_n sel trim_in trim_ovr valid
Xctrl cal_err clk cmp_en code0 code1 code2 code3 code4 data0 data1 data2 data3 data4 data5 data6 data7
+ eq imode0 imode1 0 0 pd pd_a q round rst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ 0 0 0 0 0 0 valid rail 0 etfuse_ctrl_gates

.option method=gear reltol=1e-4
.save v(vdd) i(vctrl) v(xctrl.vddv) v(pd_a) v(valid) v(cal_err) v(eq) v(round) v(cmp_en) v(imode0) v(imode1)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5)
+ v(data6) v(data7) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8)

.control
tran 10n 3u
let pass = 1
let supply = v(vdd)[0]

* Every measure starts from -1, which none of them can give, and is tested before use.
* Outputs at the end: pd_a, valid, code 13 and data 0x1D high where they are 1, sel 100
* and eq 1, everything else 0, each within 20 % of a rail.
let output_errors = 0
foreach name pd_a valid sel8 eq code3 code2 code0 data4 data3 data2 data0
  let level = -1
  meas tran level find v($name) at=2.99u
  if level lt -0.5
    echo "leakage: no value of $name"
    let pass = 0
  end
  if level lt 0.8 * supply
    let output_errors = output_errors + 1
  end
end
foreach name cal_err code4 code1 data7 data6 data5 data1 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 round cmp_en imode0 imode1
  let level = -1
  meas tran level find v($name) at=2.99u
  if level lt -0.5
    echo "leakage: no value of $name"
    let pass = 0
  end
  if level gt 0.2 * supply
    let output_errors = output_errors + 1
  end
end

* current over the last two microseconds, and its drift from the first to the second
let idd_early = -1
meas tran idd_early avg i(vctrl) from=1u to=2u
let idd_late = -1
meas tran idd_late avg i(vctrl) from=2u to=3u
* meas prints its own result, so the figure takes another name
let vddv_seen = -1
meas tran vddv_seen find v(xctrl.vddv) at=2.99u
let vddv_pd_v = vddv_seen
if idd_early lt -0.5 or idd_late lt -0.5 or vddv_pd_v lt -0.5
  echo "leakage: a current or virtual supply measure gave no value"
  let pass = 0
end
let idd_ctrl_ua = (idd_early + idd_late) / 2 * 1e6
let idd_drift_pct = (idd_late - idd_early) / idd_late * 100

if pass = 1
  echo "idd_ctrl_ua = $&idd_ctrl_ua"
  echo "idd_drift_pct = $&idd_drift_pct"
  echo "output_errors = $&output_errors"
  echo "vddv_pd_v = $&vddv_pd_v"
end
.endc
.end

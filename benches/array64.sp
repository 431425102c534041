etfuse64 array: preset pattern, far-corner fuse programmed and verified, then a read of all 64
.include $ROOT/spice/efuse.spice
.include $ROOT/spice/fusecell.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/rowdriver.spice
.include $ROOT/spice/wellswitch.spice
.include $ROOT/spice/array64.spice
.include $ROOT/spice/refcal64.spice
.include $ROOT/spice/etfuse64.spice
.include $ROOT/benches/pins64.spi

* pattern by row, column 0 first: I intact, B blown to 50 kohm, W blown weakly to 10 kohm, P and
* M blown to 6 mV above and below the threshold; every marginal fuse is read right after an
* extreme one of the other sign
* row 0: I P B M I P B M
* row 1: B M I P B M I P
* row 2: I P B M I P B M
* row 3: B M I P B M I P
* row 4: I P B M I P B M
* row 5: B M I P B M I P
* row 6: I P B M I P B M
* row 7: I P B M I P W I
* fuse 63 starts intact and is programmed to 1.07 times 2 Rcal
.param rbp=8.3k rbm=7.7k margin=0.006
* Fuse 63, the one programmed, blows to 7 % above 2 Rcal, so that its verify reads a link near
* the high threshold; a read of two cycles put that threshold about 3 % high at typ (margin bench
* with two-cycle steps, a run by hand).
.param rbv=17k
.param rb0=50k pb0=0 rb1={rbp} pb1=1 rb2=50k pb2=1 rb3={rbm} pb3=1 rb4=50k pb4=0 rb5={rbp} pb5=1 rb6=50k pb6=1 rb7={rbm} pb7=1
.param rb8=50k pb8=1 rb9={rbm} pb9=1 rb10=50k pb10=0 rb11={rbp} pb11=1 rb12=50k pb12=1 rb13={rbm} pb13=1 rb14=50k pb14=0 rb15={rbp} pb15=1
.param rb16=50k pb16=0 rb17={rbp} pb17=1 rb18=50k pb18=1 rb19={rbm} pb19=1 rb20=50k pb20=0 rb21={rbp} pb21=1 rb22=50k pb22=1 rb23={rbm} pb23=1
.param rb24=50k pb24=1 rb25={rbm} pb25=1 rb26=50k pb26=0 rb27={rbp} pb27=1 rb28=50k pb28=1 rb29={rbm} pb29=1 rb30=50k pb30=0 rb31={rbp} pb31=1
.param rb32=50k pb32=0 rb33={rbp} pb33=1 rb34=50k pb34=1 rb35={rbm} pb35=1 rb36=50k pb36=0 rb37={rbp} pb37=1 rb38=50k pb38=1 rb39={rbm} pb39=1
.param rb40=50k pb40=1 rb41={rbm} pb41=1 rb42=50k pb42=0 rb43={rbp} pb43=1 rb44=50k pb44=1 rb45={rbm} pb45=1 rb46=50k pb46=0 rb47={rbp} pb47=1
.param rb48=50k pb48=0 rb49={rbp} pb49=1 rb50=50k pb50=1 rb51={rbm} pb51=1 rb52=50k pb52=0 rb53={rbp} pb53=1 rb54=50k pb54=1 rb55={rbm} pb55=1
.param rb56=50k pb56=0 rb57={rbp} pb57=1 rb58=50k pb58=1 rb59={rbm} pb59=1 rb60=50k pb60=0 rb61={rbp} pb61=1 rb62=10k pb62=1 rb63={rbv} pb63=0

* prog_done rises at 3.4 us, when program mode's calibration ends, and only a prog_go that
* rises after it is taken, so prog_go rises at 3.45 us. The edge is taken at 3.7 us and
* prog_done rises again after the verify at 12.0 us, 0.3 us before the second reset; valid
* rises at 29.0 us, 0.3 us before the end.
.param prog_mode=1 prog_addr=63
.param t_ramp=1u t_go=3.45u t_reset2=12.3u main_reset=1.5u main_clock=1.05u
* the sizing run's reset release and first clock edge; the main run's come from main_reset and main_clock
.param t_reset=1p t_clock=1

* vdd stands at its level from the operating point on, with reset held for 1.5 us, and vqps
* ramps from 0 V over the first microsecond: with vqps at its level in the operating point,
* Newton, gmin and source stepping and the transient fallback all failed at typ. A 1 us ramp
* of both supplies from 0 V stopped runs with "timestep too small" at two corners in the ramp, and
* the ramps are the program bench's. rshunt 1e10 and the sparse solver carried runs past
* rising clock edges where 1e12 and KLU stopped. With vqps at 3.3 V the run stopped at fast_hot
* at 12.85 us and at sf_cold at 16.0 us whatever the solver, reltol or method, and at the same
* phase when the timeline moved; abstol 1e-11 in place of 1e-12 carries both through.
.param v_start=1 vq_start=0
.option method=gear reltol=5e-4 rshunt=1e10 abstol=1e-11

* At the two cold 1.08 V corners, sf_cold and slow_cold, the XSPICE devices run at a
* truncation tolerance of 2 in place of the configuration's 7. With 7, the slow wlr edges stopped
* this deck with "timestep too small" at clock edges at sf_cold (9.90 us) and slow_cold (11.45 us),
* and with 3 at slow_cold; ngspice's own 1 and 2 ran both through, 2 with a fifth fewer time
* points (39,989 against 49,996 at slow_cold). slow_hot ran through at 7.
.csparam supply={vdd}
* high level of the controller's reset check
.csparam reset_supply={vdd} main_reset={main_reset} main_clock={main_clock}
.control
source $ROOT/benches/etfuse64_reset.ngs
if supply lt 1.1
  if $temp lt 0
    set xtrtol=2
  end
end
* marginal links sized from the bench copies and the reference's current, at the end of a short
* run with reset released at once and no clock edge, so that every controller output is low
* The main run follows a reset of the circuit, after which d_cosim keeps the last outputs of
* this run as its own: an output whose first value in the main run equals that record is
* never passed on. Held in reset here, the normal leg, code 16, round and eq stayed at 0 V
* in the main run until each first changed.
save v(copy_top) v(link_top) v(xdut.xrefcal.bl_ref) v(xdut.xrefcal.f_ref)
save $reset_high $reset_low
tran 1n 1.45u 0 5n
let last = length(time) - 1
let copy_resistance = v(copy_top)[last] / 20u
let link_resistance = v(link_top)[last] / 1m
let leg_current = (v(xdut.xrefcal.bl_ref)[last] - v(xdut.xrefcal.f_ref)[last]) / copy_resistance
let margin_ohm = 0.006 / leg_current
let r_plus = copy_resistance + margin_ohm - link_resistance
let r_minus = copy_resistance - margin_ohm - link_resistance
let r_verify = 1.07 * 2 * copy_resistance - link_resistance
let rcal_kohm = copy_resistance / 1k
echo "rcal_kohm = $&rcal_kohm"
echo "link_ohm = $&link_resistance"
let programmed_kohm = (r_verify + link_resistance) / 1k
echo "programmed_kohm = $&programmed_kohm"
let reference_current_ua = leg_current * 1e6
echo "reference_current_ua = $&reference_current_ua"
let outputs_high = 0
foreach reset_node $reset_high $reset_low
  let outputs_high = outputs_high + (v($reset_node)[last] gt 0.5 * supply)
end
if outputs_high gt 0
  echo "bench: $&outputs_high controller outputs are high at the sizing point"
  quit 1
end
if leg_current lt 10u
  echo "bench: no current in the reference at the sizing point"
  quit 1
end
alterparam rbp = $&r_plus
alterparam rbm = $&r_minus
alterparam rbv = $&r_verify
alterparam t_reset = $&main_reset
alterparam t_clock = $&main_clock

reset
destroy all

save v(valid) v(cal_err) v(prog_done) v(prog_ok) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) i(vsup) i(vqsup)
save i(v.xdut.xarray.xcell63.xfuse.xblow.vprobe)
save v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15) v(data16) v(data17) v(data18) v(data19) v(data20) v(data21) v(data22) v(data23) v(data24) v(data25) v(data26) v(data27) v(data28) v(data29) v(data30) v(data31) v(data32) v(data33) v(data34) v(data35) v(data36) v(data37) v(data38) v(data39) v(data40) v(data41) v(data42) v(data43) v(data44) v(data45) v(data46) v(data47) v(data48) v(data49) v(data50) v(data51) v(data52) v(data53) v(data54) v(data55) v(data56) v(data57) v(data58) v(data59) v(data60) v(data61) v(data62) v(data63)
* The main run's largest step is 4 ns. With 5 ns it stopped at sf_cold at 16.7511 us, as a
* rising clock edge reached the strobe's kit clock gate, and stopped there too with minbreak 1p
* or a 2 ns print step; reltol 4e-4 carried sf_cold through and stopped typ at 5.05 us.
save $reset_high $reset_low
tran 1n 29.3u 0 4n
let last = length(time) - 1
if time[last] lt 29.29u
  echo "bench: the transient stopped before its end"
  quit 1
end
let reset_time = main_reset - 100n
source $ROOT/benches/reset_check.ngs

* prog_ok at the end of the program phase, data at the end of the read
let expected = vector(64) * 0
let expected[1] = 1
let expected[2] = 1
let expected[5] = 1
let expected[6] = 1
let expected[8] = 1
let expected[11] = 1
let expected[12] = 1
let expected[15] = 1
let expected[17] = 1
let expected[18] = 1
let expected[21] = 1
let expected[22] = 1
let expected[24] = 1
let expected[27] = 1
let expected[28] = 1
let expected[31] = 1
let expected[33] = 1
let expected[34] = 1
let expected[37] = 1
let expected[38] = 1
let expected[40] = 1
let expected[43] = 1
let expected[44] = 1
let expected[47] = 1
let expected[49] = 1
let expected[50] = 1
let expected[53] = 1
let expected[54] = 1
let expected[57] = 1
let expected[58] = 1
let expected[61] = 1
let expected[62] = 1
let expected[63] = 1
* prog_ok is read on the rise of prog_done that follows the pulse, and counts only if the
* pulse passed 8 mA or more for 1 us or more
meas tran t_ready when v(prog_done)=0.5 rise=1
meas tran t_taken when v(prog_done)=0.5 fall=1
meas tran t_done when v(prog_done)=0.5 rise=2
meas tran t_8ma_up when i(v.xdut.xarray.xcell63.xfuse.xblow.vprobe)=8m rise=1
meas tran t_8ma_down when i(v.xdut.xarray.xcell63.xfuse.xblow.vprobe)=8m fall=1
let t_above_8ma_us = (t_8ma_down - t_8ma_up) * 1e6
echo "pulse_above_8ma_us = $&t_above_8ma_us"
let t_ready_us = t_ready * 1e6
echo "t_ready_us = $&t_ready_us"
let pulse_first = (t_8ma_up gt t_taken) * (t_8ma_down lt t_done) * (t_done lt 12.3u)
let ok_after = 0
meas tran ok_after find v(prog_ok) at=$&t_done
let prog_ok = (ok_after gt 0.5) * pulse_first * (t_above_8ma_us ge 1)
echo "prog_ok = $&prog_ok"
let last = length(time) - 1
let errors = 0
let k = 0
while k < 64
  let bit = v(data$&k)[last] gt 0.5
  if bit ne expected[k]
    let errors = errors + 1
    echo "bench: bit $&k reads $&bit"
  end
  let k = k + 1
end
let valid_end = v(valid)[last] gt 0.5
if valid_end lt 0.5
  let errors = 64
end
echo "data_errors = $&errors"

* the 10 kohm link's bit in this normal read
let weak_bit = (v(data62)[last] gt 0.5) * valid_end
echo "weak_bit = $&weak_bit"
let code = (v(trim0)[last] gt 0.5) + 2*(v(trim1)[last] gt 0.5) + 4*(v(trim2)[last] gt 0.5) + 8*(v(trim3)[last] gt 0.5) + 16*(v(trim4)[last] gt 0.5)
echo "trim_code = $&code"
let cal_error = v(cal_err)[last] gt 0.5
echo "cal_err = $&cal_error"
meas tran t_valid when v(valid)=0.5 rise=1 from=12.6u
* counted from the second reset's release at 12.6 us, plus the 1.5 us (main_reset) from the
* supplies to the first reset release that a power-up read adds
let t_valid_us = (t_valid - 12.6u + 1.5u) * 1e6
echo "t_valid_us = $&t_valid_us"
meas tran i_read avg i(vsup) from=15.1u to=$&t_valid
let idd_read_ua = -i_read * 1e6
echo "idd_read_ua = $&idd_read_ua"
.endc
.end

etfuse bias settle: branch currents and vtail after pd falls, front end and core as loads
.include $ROOT/build/layout/front_sim.spice
.include $ROOT/build/layout/core_sim.spice

.param t_pd=200n t_stop=5.2u
Vsup vdd 0 {vdd}
* the block's own supply, so that its power-down current is seen apart from the loads'
Vbias vdd_bias 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

* bias sink mirrored by NMOS from a bench rail, run at 9, 10 and 11 uA, with the pin's 1 pF
Ibref high nsink 10u
XMsd nsink nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsk ibias nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Cpin ibias 0 1p

* power-down as in the top cell; the block has sat in power-down since the operating point
Vpd pd_a 0 PWL(0 {vdd} {t_pd} {vdd} {t_pd + 0.2n} 0)
Xpd pd pd_a vdd 0 sg13g2_buf_1
Xpdb pdb pd_a vdd 0 sg13g2_inv_1

* normal reads: unit 1 into ncom, units 2 and 3 off
Ximode0 imode0 low vdd 0 sg13g2_buf_1
Ximodeb0 imode0b low vdd 0 sg13g2_inv_1
Ximodeb1 imode1b low vdd 0 sg13g2_inv_1

Xbias ibias nref ncom vtail pbias pd pdb imode0 imode0b imode1b vdd_bias 0 bias

* ammeters between the bias outputs and the loads, and the wire between the blocks
Vmref nref nref_load 0
Vmcom ncom ncom_load 0
Cwref nref 0 40f
Cwcom ncom 0 40f

* front end with the calibration input selected, fuse pins on bench resistors
Xsel8 sel8 high vdd 0 sg13g2_buf_1
Xselb8 selb8 high vdd 0 sg13g2_inv_1
Xsel0 sel0 low vdd 0 sg13g2_buf_1
Xselb0 selb0 low vdd 0 sg13g2_inv_1
Xsel1 sel1 low vdd 0 sg13g2_buf_1
Xselb1 selb1 low vdd 0 sg13g2_inv_1
Xsel2 sel2 low vdd 0 sg13g2_buf_1
Xselb2 selb2 low vdd 0 sg13g2_inv_1
Xsel3 sel3 low vdd 0 sg13g2_buf_1
Xselb3 selb3 low vdd 0 sg13g2_inv_1
Xsel4 sel4 low vdd 0 sg13g2_buf_1
Xselb4 selb4 low vdd 0 sg13g2_inv_1
Xsel5 sel5 low vdd 0 sg13g2_buf_1
Xselb5 selb5 low vdd 0 sg13g2_inv_1
Xsel6 sel6 low vdd 0 sg13g2_buf_1
Xselb6 selb6 low vdd 0 sg13g2_inv_1
Xsel7 sel7 low vdd 0 sg13g2_buf_1
Xselb7 selb7 low vdd 0 sg13g2_inv_1
Xfront ncom_load nref_load fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 sel0 sel1 sel2 sel3 sel4
+ sel5 sel6 sel7 sel8 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vdd 0 front
Rf0 fuse0 0 8k
Rf1 fuse1 0 8k
Rf2 fuse2 0 8k
Rf3 fuse3 0 8k
Rf4 fuse4 0 8k
Rf5 fuse5 0 8k
Rf6 fuse6 0 8k
Rf7 fuse7 0 8k

* core in the settle phase: code 16, rounding unit off, Seq closed, latch in reset
Xcode4 code4 high vdd 0 sg13g2_buf_1
Xcodeb4 codeb4 high vdd 0 sg13g2_inv_1
Xcode3 code3 low vdd 0 sg13g2_buf_1
Xcodeb3 codeb3 low vdd 0 sg13g2_inv_1
Xcode2 code2 low vdd 0 sg13g2_buf_1
Xcodeb2 codeb2 low vdd 0 sg13g2_inv_1
Xcode1 code1 low vdd 0 sg13g2_buf_1
Xcodeb1 codeb1 low vdd 0 sg13g2_inv_1
Xcode0 code0 low vdd 0 sg13g2_buf_1
Xcodeb0 codeb0 low vdd 0 sg13g2_inv_1
Xround round low vdd 0 sg13g2_buf_1
Xroundb roundb low vdd 0 sg13g2_inv_1
Xeq eq high vdd 0 sg13g2_buf_1
Xclkb clkb low vdd 0 sg13g2_inv_1
Xcore ncom_load nref_load out diode vtail pbias code0 code1 code2 code3 code4 codeb0 codeb1 codeb2
+ codeb3 codeb4 round roundb clkb eq q qb vdd 0 core
Xqbuf qbuf q vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.save i(vmref) i(vmcom) v(vtail) v(pbias) v(pd) i(vbias)

.control
set num_threads=1
set settled = 1
set worst = 0
set idd_worst = 0
foreach sink 9 10 11
  let sink_current = $sink * 1e-6
  alter ibref dc = $&sink_current

  * A 2 ns step limit resolves the settling time to well under 1 % of the 800 ns bar; the
  * pd edge itself is a breakpoint.
  tran 1n 5.2u 0 2n

  * final values from the last 400 ns, and the drift against the 400 ns before them
  let ifus_final = 0
  let iref_final = 0
  let vtail_final = 0
  let ifus_early = 0
  let iref_early = 0
  meas tran ifus_final avg i(vmcom) from=4.8u to=5.2u
  meas tran iref_final avg i(vmref) from=4.8u to=5.2u
  meas tran vtail_final avg v(vtail) from=4.8u to=5.2u
  meas tran ifus_early avg i(vmcom) from=4.4u to=4.8u
  meas tran iref_early avg i(vmref) from=4.4u to=4.8u
  let t_pd_fall = -1
  meas tran t_pd_fall when v(pd)=0.6 fall=1
  let idd_pd = 1
  meas tran idd_pd avg i(vbias) from=100n to=190n

  if ifus_final < 1u or iref_final < 1u or t_pd_fall < 0
    echo "bias_settle: no branch current at the end of the $sink uA run, or pd never fell, so no settling time is printed"
    quit 1
  end
  let drift_ppm = 1e6 * max(abs(ifus_final / ifus_early - 1), abs(iref_final / iref_early - 1))

  * last time each part leaves its band
  let error_fus = abs(i(vmcom) / ifus_final - 1)
  let error_ref = abs(i(vmref) / iref_final - 1)
  let error_tail = abs(v(vtail) - vtail_final)
  let t_fus = -1
  let t_ref = -1
  let t_tail = -1
  meas tran t_fus when error_fus=1e-3 cross=last
  meas tran t_ref when error_ref=1e-3 cross=last
  meas tran t_tail when error_tail=1e-3 cross=last
  if t_fus < 0 or t_ref < 0 or t_tail < 0
    echo "bias_settle: a part never crosses its band in the $sink uA run, so no settling time is printed"
    quit 1
  end

  let fus_ns = (t_fus - t_pd_fall) * 1e9
  let ref_ns = (t_ref - t_pd_fall) * 1e9
  let tail_ns = (t_tail - t_pd_fall) * 1e9
  let settle_ns = max(max(fus_ns, ref_ns), tail_ns)
  let ifus_ua = ifus_final * 1e6
  let iref_ua = iref_final * 1e6
  let ratio_error_ppm = (ifus_final / iref_final - 1) * 1e6
  let vtail_v = vtail_final
  echo "fus_{$sink}ua_ns = $&fus_ns"
  echo "ref_{$sink}ua_ns = $&ref_ns"
  echo "tail_{$sink}ua_ns = $&tail_ns"
  echo "ifus_{$sink}ua_ua = $&ifus_ua"
  echo "iref_{$sink}ua_ua = $&iref_ua"
  echo "ratio_error_{$sink}ua_ppm = $&ratio_error_ppm"
  echo "vtail_{$sink}ua_v = $&vtail_v"
  echo "drift_{$sink}ua_ppm = $&drift_ppm"
  if drift_ppm > 100
    echo "bias_settle: the final currents of the $sink uA run still drift"
    set settled = 0
  else
    echo "settle_{$sink}ua_ns = $&settle_ns"
    let worst = max($worst, settle_ns)
    set worst = "$&worst"
  end
  if idd_pd < 0.5
    let idd_worst = max($idd_worst, -idd_pd * 1e9)
    set idd_worst = "$&idd_worst"
  else
    echo "bias_settle: no power-down current in the $sink uA run"
    quit 1
  end
  destroy all
end

echo "idd_pd_na = $idd_worst"
if $settled = 0
  echo "bias_settle: a run still drifts at its end, so no worst settling time is printed"
else
  echo "settle_ns = $worst"
end
rusage all
.endc
.end

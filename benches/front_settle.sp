etfuse front settle: V(ncom) - V(nref) after a select change to Rcal, from an intact and from an open fuse
.include $ROOT/build/layout/bias_sim.spice
.include $ROOT/build/layout/core_sim.spice

Vsup vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

* Bias sink mirrored by NMOS from a bench rail. The control block runs it at 9, 10 and 11 uA,
* the pin's stated range, with the pin's stated 1 pF.
Vbench vbench 0 {vdd}
Ibref vbench nsink 10u
XMsd nsink nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsk ibias nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Cibias ibias 0 1p

* bias on, normal read current (imode 00)
Xpd pd low vdd 0 sg13g2_buf_1
Xpdb pdb low vdd 0 sg13g2_inv_1
Ximode0 imode0 low vdd 0 sg13g2_buf_1
Ximodeb0 imode0b low vdd 0 sg13g2_inv_1
Ximodeb1 imode1b low vdd 0 sg13g2_inv_1

* core as the load: code 16, rounding unit on the dump, latch in reset, Seq closed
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
Xclkb clkb low vdd 0 sg13g2_inv_1
Xeq eq high vdd 0 sg13g2_buf_1

* Selects, each through two kit inverters as in the top cell. Fuse 0 (intact) is selected at
* the operating point, Rcal from t_intact, fuse 1 (open) for one read step from t_away, and
* Rcal again from t_open. The controller's bridges give 150 ps edges.
.param t_intact=20n t_away=420n t_open=620n t_end=1020n t_edge=150p
Vs0 s0 0 PWL(0 {vdd} {t_intact} {vdd} {t_intact+t_edge} 0)
Vs1 s1 0 PWL(0 0 {t_away} 0 {t_away+t_edge} {vdd} {t_open} {vdd} {t_open+t_edge} 0)
Vs8 s8 0 PWL(0 0 {t_intact} 0 {t_intact+t_edge} {vdd} {t_away} {vdd} {t_away+t_edge} 0
+ {t_open} 0 {t_open+t_edge} {vdd})
Xselb0 selb0 s0 vdd 0 sg13g2_inv_1
Xsel0 sel0 selb0 vdd 0 sg13g2_inv_1
Xselb1 selb1 s1 vdd 0 sg13g2_inv_1
Xsel1 sel1 selb1 vdd 0 sg13g2_inv_1
Xselb2 selb2 low vdd 0 sg13g2_inv_1
Xsel2 sel2 selb2 vdd 0 sg13g2_inv_1
Xselb3 selb3 low vdd 0 sg13g2_inv_1
Xsel3 sel3 selb3 vdd 0 sg13g2_inv_1
Xselb4 selb4 low vdd 0 sg13g2_inv_1
Xsel4 sel4 selb4 vdd 0 sg13g2_inv_1
Xselb5 selb5 low vdd 0 sg13g2_inv_1
Xsel5 sel5 selb5 vdd 0 sg13g2_inv_1
Xselb6 selb6 low vdd 0 sg13g2_inv_1
Xsel6 sel6 selb6 vdd 0 sg13g2_inv_1
Xselb7 selb7 low vdd 0 sg13g2_inv_1
Xsel7 sel7 selb7 vdd 0 sg13g2_inv_1
Xselb8 selb8 s8 vdd 0 sg13g2_inv_1
Xsel8 sel8 selb8 vdd 0 sg13g2_inv_1

* bench fuses: 0 intact, 1 open, the rest near the threshold
Rf0 fuse0 0 100
Rf1 fuse1 0 10meg
Rf2 fuse2 0 8k
Rf3 fuse3 0 8k
Rf4 fuse4 0 8k
Rf5 fuse5 0 8k
Rf6 fuse6 0 8k
Rf7 fuse7 0 8k
Cf0 fuse0 0 50f
Cf1 fuse1 0 50f
Cf2 fuse2 0 50f
Cf3 fuse3 0 50f
Cf4 fuse4 0 50f
Cf5 fuse5 0 50f
Cf6 fuse6 0 50f
Cf7 fuse7 0 50f

Xbias ibias nref ncom vtail pbias pd pdb imode0 imode0b imode1b vdd 0 bias
Xfront ncom nref fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vdd 0 front
Xcore ncom nref out diode vtail pbias code0 code1 code2 code3 code4 codeb0 codeb1 codeb2 codeb3 codeb4
+ round roundb clkb eq q qb vdd 0 core
Xqbuf qbuf q vdd 0 sg13g2_buf_1

* wire loads between the blocks: ncom and nref each take up to 160 um of Metal3 between the
* front end, bias and core in the floor plan (0.25 fF/um)
Cw_ncom ncom 0 40f
Cw_nref nref 0 40f
Cw_vtail vtail 0 10f
Cw_pbias pbias 0 20f

Vpar_intact par_intact 0 {t_intact}
Vpar_away par_away 0 {t_away}
Vpar_open par_open 0 {t_open}
Vpar_end par_end 0 {t_end}

.option method=gear reltol=1e-4
.save v(ncom) v(nref) v(par_intact) v(par_away) v(par_open) v(par_end)

.control
* One run at each bias current. Each step settles until the next select change (400 ns); its
* final value is the mean of the last 20 ns, and it has settled at the last time the error
* falls into 0.1 mV. The figure is the worst of the six steps.
set settles = ( )
set failures = 0
foreach ua 9 10 11
  alter @ibref[dc] = {$ua}u
  tran 0.2n 1020n 0 1n
  let t_intact = v(par_intact)[0]
  let t_away = v(par_away)[0]
  let t_open = v(par_open)[0]
  let t_end = v(par_end)[0]
  let margin = v(ncom) - v(nref)

  let band = 1e-4
  let failed = 0
  let start = vector(2)
  let start[0] = t_intact
  let start[1] = t_open
  let stop = vector(2)
  let stop[0] = t_away
  let stop[1] = t_end
  let settle = vector(2)
  let final = vector(2)
  let k = 0
  while k < 2
    let from = start[k]
    let to = stop[k]
    let tail = to - 20n
    let step_final = 1e3
    meas tran step_final avg margin from=$&tail to=$&to
    if abs(step_final) > 0.5
      echo "front_settle: no final margin after step $&k at {$ua} uA"
      let failed = 1
    else
      let final[k] = step_final
      let error = abs(margin - step_final)
      let step_settled = -1
      let step_tail_error = 1
      meas tran step_settled when error=$&band fall=last from=$&from to=$&to
      meas tran step_tail_error max error from=$&tail to=$&to
      * two tests, since ngspice reads "else if" as a plain else
      if step_settled < from
        echo "front_settle: the margin never enters the band after step $&k at {$ua} uA"
        let failed = 1
      end
      if step_tail_error > band
        echo "front_settle: the margin is still moving at the end of step $&k at {$ua} uA"
        let failed = 1
      end
      let settle[k] = (step_settled - from) * 1e9
    end
    let k = k + 1
  end

  if failed eq 0
    let settle_intact = settle[0]
    let settle_open = settle[1]
    let final_margin = final[1] * 1e3
    let final_margin_intact = final[0] * 1e3
    echo "settle_intact_{$ua}ua_ns = $&settle_intact"
    echo "settle_open_{$ua}ua_ns = $&settle_open"
    echo "final_margin_{$ua}ua_mv = $&final_margin"
    echo "final_margin_intact_{$ua}ua_mv = $&final_margin_intact"
    set settles = ( $settles "$&settle_intact" "$&settle_open" )
  else
    let failures = $failures + 1
    set failures = "$&failures"
  end
end

* a failed run leaves the figure unprinted, so the row fails
if $failures eq 0
  let settle_ns = 0
  foreach value $settles
    let step = $value
    if step > settle_ns
      let settle_ns = step
    end
  end
  echo "settle_ns = $&settle_ns"
end
.endc
.end

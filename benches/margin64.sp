etfuse64 margin: trip resistance of each margin mode against its target, vqps at 0 V and at 3.2 V, with the shift of a read as the controller makes it
.include $ROOT/spice/efuse.spice
.include $ROOT/spice/fusecell.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/rowdriver.spice
.include $ROOT/spice/wellswitch.spice
.include $ROOT/spice/array64.spice
.include $ROOT/spice/refcal64.spice

* The read path of benches/read64.spi: column t, whose read row's link is r_test in series with
* an intact cell, and column n, read before it, each with its seven other cells intact and their
* rows off, and the six other columns' switches on ncom. Column t returns through the wire of the
* read path with the most wire of the 64.
*
* Operating points, each mode at vqps 0 V and 3.2 V: ncom with the mode's leg selected, then with
* column t selected and its fuse at 0.95 and 1.05 of the target; ncom is linear in the fuse's
* resistance, and calibration trims the comparator to the leg's level.
*
* Transient, each mode at vqps 0 V: the controller's calibration on the mode's leg, then reads of
* six cycles as the controller makes them in a margin mode (column select on a falling edge, the
* input equaliser for the first half-cycle, cmp_en in the last cycle and the strobe in its middle).
* The controller's edges come from sources, 0.35 ns after each clock edge.
* | steps    | length | selected       | use                                                  |
* | 0 to 5   | 200 ns | the mode's leg | a dropped strobe, then the controller's five trials  |
* | 6 to 10  | 600 ns | t throughout   | a dropped strobe, then four settled reads that bisect t |
* | 11 to 22 | 600 ns | n, t by turns  | one bisection step a read of t, after each neighbour |
* The settled reads go without the input equaliser. A neighbour is intact (1 milliohm in series with
* an intact cell) and 50 kohm by turns. The shift of a read after each neighbour is its trip point
* less the settled one, in % of the target.

.param mode=1 opsel=0 vq={vqps}
.csparam vq_stop={vq}
.param t_first=300n t_cal=200n t_read_step=600n t_edge=0.15n t_out=0.35n
.param t_read={t_first + 6*t_cal}
.param g0={t_read} g4={t_read + 4*t_read_step} g5={t_read + 5*t_read_step} g6={t_read + 6*t_read_step}
.param t_end={t_read + 17*t_read_step}
.param r_test=9k r_nbr=1m

* supplies
Vdd vdd 0 {vdd}
Vqps vqps 0 {vq}
Xwell vdd vqps vmax wellswitch

* the mode's current, powered: pd_a low, imode 01 or 10
Vpd pd_an 0 0
Vpdb pdb 0 {vdd}
Vim0 imode0 0 {mode==1 ? vdd : 0}
Vim0b imode0b 0 {mode==1 ? 0 : vdd}
Vim1b imode1b 0 {mode==2 ? 0 : vdd}

* selects: opsel 0 runs the transient's schedule, 1 holds the mode's leg and 2 column t from the
* operating point; the mode's leg for steps 0 to 5, t for steps 6 to 10 and every second step from
* 12, n every second step from 11 (two sources in series for t, never high together)
Vl8 sel8_a 0 0
Vl9 sel9_a 0 PWL(0 {vdd*(mode==1)*(opsel!=2)} {t_read+t_out} {vdd*(mode==1)*(opsel!=2)} {t_read+t_out+t_edge} 0)
Vl10 sel10_a 0 PWL(0 {vdd*(mode==2)*(opsel!=2)} {t_read+t_out} {vdd*(mode==2)*(opsel!=2)} {t_read+t_out+t_edge} 0)
Vtw tw 0 PWL(0 {vdd*(opsel==2)} {g0+t_out} {vdd*(opsel==2)} {g0+t_out+t_edge} {vdd} {g5+t_out} {vdd} {g5+t_out+t_edge} 0)
Vtp selt_a tw PULSE(0 {vdd} {g6+t_out} {t_edge} {t_edge} {t_read_step-t_edge} {2*t_read_step})
Vnp seln_a 0 PULSE(0 {vdd} {g5+t_out} {t_edge} {t_edge} {t_read_step-t_edge} {2*t_read_step})

* clock; cmp_en and eq as the controller gives them: in the second cycle of each of the six
* calibration steps, then in the sixth cycle of each read step (two sources in series each)
Vclk clk_i 0 PULSE(0 {vdd} {t_first-50n} {t_edge} {t_edge} {50n-t_edge} 100n)
Vcmpc cmp_c 0 PULSE(0 {vdd} {t_first+100n+t_out} {t_edge} {t_edge} {100n-t_edge} {t_cal} 6)
Vcmpr cmp_en_a cmp_c PULSE(0 {vdd} {t_read+500n+t_out} {t_edge} {t_edge} {100n-t_edge} {t_read_step})
Veqc eq_c 0 PULSE({vdd} 0 {t_first+100n+t_out} {t_edge} {t_edge} {100n-t_edge} {t_cal} 6)
Veqr eq_a eq_c PULSE(0 {-vdd} {t_read+500n+t_out} {t_edge} {t_edge} {100n-t_edge} {t_read_step})
* the settled reads of steps 7 to 10 go without the input equaliser
Vpen pre_en 0 PWL(0 {vdd} {g0+520n} {vdd} {g0+520n+t_edge} 0 {g4+20n} 0 {g4+20n+t_edge} {vdd})
* reset released 100 ns into the transient; held in the operating points, so that the input
* equaliser's flop holds pre low
Vrst rst_n 0 PWL(0 0 100n 0 {100n+t_edge} {vdd*(opsel==0)})

* read path; column t returns through the most read wire of the 64
.include $ROOT/benches/read64.spi
.subckt wire_t a b
Xw a b readwire_most
.ends wire_t

* one armed stop a step, 40 ns after its strobe, where q has settled and the next column is not
* yet selected; each is disarmed at its first pause
.param t_lag=40n t_window=6n
Varm0 arm0 0 1
Varm1 arm1 0 1
Varm2 arm2 0 1
Varm3 arm3 0 1
Varm4 arm4 0 1
Varm5 arm5 0 1
Varm6 arm6 0 1
Varm7 arm7 0 1
Varm8 arm8 0 1
Varm9 arm9 0 1
Varm10 arm10 0 1
Varm11 arm11 0 1
Varm12 arm12 0 1
Varm13 arm13 0 1
Varm14 arm14 0 1
Varm15 arm15 0 1
Varm16 arm16 0 1
Varm17 arm17 0 1
Varm18 arm18 0 1
Varm19 arm19 0 1
Varm20 arm20 0 1
Varm21 arm21 0 1
Varm22 arm22 0 1

.csparam supply={vdd} t_first={t_first} t_cal={t_cal} t_read={t_read} t_read_step={t_read_step}
.csparam t_lag={t_lag} t_window={t_window} t_end={t_end}

* reltol of 2e-4 with KLU and trapezoidal integration, as in the readtrip bench
.option method=trap reltol=2e-4 rshunt=1e12 klu

.control
* An operating point with vqps present is the end of a DC sweep of vqps from 0 V, with vdd
* present: straight at vqps 3.3 V, Newton, gmin and source stepping all failed at sf_cold and
* the transient fallback stopped at node vmax; each step of the sweep starts from the one
* before it. The step is a plain 0.1 V, since $& gives a vector six digits and a step of
* vq_stop / 30 at 3.2 V (0.106667) ended the sweep one step short of its level. With vqps at
* 0 V the operating point is taken straight. Each analysis opens a plot of its own, so every
* value is kept in a variable at once.

* Every value that one analysis leaves for a later one is a vector of the const plot, made here,
* since a vector made after an analysis belongs to that analysis's plot.
setplot const
let m = 1
let qv = 0
let c = 0
let at = 0
let target = 1
let r_low = 0
let r_high = 0
let v_at = vector(3)
let levels = vector(8)
let nlevel = 0
let op_pct = vector(4)
let shifts = vector(4)
let reads = vector(6)

* An analysis that fails leaves no plot, and the vectors of the last one would stand in for its
* own. So each analysis follows a destroy of the plots before it, and each value read from it
* starts at -99 in the const plot and must have changed.
let rcal = -99
let link = -99

* the bench copies give Rcal and the intact link's neck at this corner
alterparam vq = 0
alterparam mode = 1
alterparam opsel = 1
reset
op
let rcal = v(copy_top) / 20u
let link = v(link_top) / 1m
if rcal lt 0 or link lt 0
  echo "margin: no operating point for the bench copies"
  quit 1
end
set rcal = "$&rcal"
set link = "$&link"
let rcal_kohm = rcal / 1k
echo "rcal_kohm = $&rcal_kohm"

* operating points: m is the mode, qv 0 or 1 for vqps 0 V or the sweep to 3.2 V
let m = 1
while m le 2
  if m eq 1
    set name = high
    let target = 2 * $rcal
  else
    set name = low
    let target = 0.5 * $rcal
  end
  let qv = 0
  while qv le 1
    if qv eq 0
      set tag = vqps0
    else
      set tag = vqps32
    end
    let v_at = vector(3)
    * the fuse's resistances as alterparam takes them, six digits
    let r_low = 0.95 * target - $link
    let r_high = 1.05 * target - $link
    set r_low = "$&r_low"
    set r_high = "$&r_high"
    let r_low = $r_low
    let r_high = $r_high
    let c = 0
    while c < 3
      if c eq 0
        alterparam opsel = 1
      else
        alterparam opsel = 2
      end
      if c eq 1
        alterparam r_test = $&r_low
      end
      if c eq 2
        alterparam r_test = $&r_high
      end
      alterparam mode = $&m
      let v_at[$&c] = -99
      destroy all
      if qv eq 0
        alterparam vq = 0
        reset
        op
        let v_at[$&c] = v(ncom)
        let v_nref = v(nref)
      else
        alterparam vq = 3.2
        reset
        dc Vqps 0 $&vq_stop 0.1
        let last = length(v(ncom)) - 1
        if abs(v(vqps)[last] - vq_stop) gt 1u
          echo "bench: the sweep of vqps ended away from its level"
          quit 1
        end
        let v_at[$&c] = v(ncom)[last]
        let v_nref = v(nref)[last]
      end
      if v_at[c] lt -98
        echo "margin: no operating point for case $&c of mode $&m"
        quit 1
      end
      if c eq 0
        let ncom_mv = v_at[0] * 1e3
        let nref_mv = v_nref * 1e3
        let demand_mv = ncom_mv - nref_mv
        echo "{$name}_ncom_mv_{$tag} = $&ncom_mv"
        echo "{$name}_nref_mv_{$tag} = $&nref_mv"
        echo "{$name}_trim_demand_mv_{$tag} = $&demand_mv"
        let levels[$&nlevel] = ncom_mv
        let nlevel = nlevel + 1
        let levels[$&nlevel] = nref_mv
        let nlevel = nlevel + 1
      end
      let c = c + 1
    end
    let r_trip = r_low + (v_at[0] - v_at[1]) / (v_at[2] - v_at[1]) * (r_high - r_low) + $link
    let signed_pct = (r_trip / target - 1) * 100
    let trip_kohm = r_trip / 1k
    echo "{$name}_trip_kohm_{$tag} = $&trip_kohm"
    echo "{$name}_signed_pct_{$tag} = $&signed_pct"
    let at = 2*(m - 1) + qv
    let op_pct[$&at] = signed_pct
    let qv = qv + 1
  end
  let m = m + 1
end
alterparam r_test = 9k

* transient reads, vqps at 0 V, one run a mode
let m = 1
while m le 2
  if m eq 1
    set name = high
    let target = 2 * $rcal
  else
    set name = low
    let target = 0.5 * $rcal
  end
  alterparam vq = 0
  alterparam mode = $&m
  alterparam opsel = 0
  reset
  destroy all
  delete all
  let k = 0
  while k < 23
    if k lt 6
      let t_stop = t_first + k*t_cal + 150n + t_lag
    else
      let t_stop = t_read + (k - 6)*t_read_step + 550n + t_lag
    end
    let t_stop_end = t_stop + t_window
    stop when time ge $&t_stop when time lt $&t_stop_end when v(arm{$&k}) gt 0.5
    let k = k + 1
  end
  save v(ncom) v(nref) v(q) v(blt) v(bltr)
  save v(arm0) v(arm1) v(arm2) v(arm3) v(arm4) v(arm5) v(arm6) v(arm7) v(arm8) v(arm9) v(arm10) v(arm11) v(arm12) v(arm13)
  save v(arm14) v(arm15) v(arm16) v(arm17) v(arm18) v(arm19) v(arm20) v(arm21) v(arm22)
  * The largest step is 10 ns, twice the readtrip bench's: at typ it gave the same trip points,
  * and input margins within 1 uV, for 272 s of CPU against 410 s of wall time at 5 ns beside it.
  tran 1n $&t_end 0 10n

  * the controller's search on the mode's leg, from code 16 with the trial bit 16
  let code = 16
  let trial = 16
  let bits = vector(5)
  let centre = target - $link
  let k = 0
  while k < 23
    let last = length(time) - 1
    if time[last] ge t_end - 1p
      echo "margin: the transient of mode $&m ended before the stop of step $&k"
      quit 1
    end
    alter varm$&k dc = 0
    let level = v(q)[last] / supply
    let decision = level gt 0.5
    if k lt 6
      let f_k = t_first + k*t_cal
      let t_seq = f_k + 100n + 1n
      let t_probe = f_k + 145n
    else
      let f_k = t_read + (k - 6)*t_read_step
      let t_seq = f_k + 500n + 1n
      let t_probe = f_k + 545n
    end
    let m_seq = 9
    let m_strobe = 9
    let vmargin = v(ncom) - v(nref)
    meas tran m_seq find vmargin at=$&t_seq
    meas tran m_strobe find vmargin at=$&t_probe
    if m_seq gt 8 or m_strobe gt 8
      echo "margin: no input margin measured at step $&k of mode $&m"
      quit 1
    end
    let m_seq_mv = m_seq * 1e3
    let m_strobe_mv = m_strobe * 1e3

    if k eq 0
      let r_now = centre
      alter rtest = $&r_now
    end

    * steps 1 to 5: a trial
    if k ge 1 and k le 5
      let code = code - trial * decision
      let trial = floor(trial / 2)
      let code = code + trial
      let c = code
      let j = 0
      while j < 5
        let bits[j] = c - 2*floor(c/2)
        let c = floor(c/2)
        let j = j + 1
      end
      let b0 = bits[0] * supply
      let b1 = bits[1] * supply
      let b2 = bits[2] * supply
      let b3 = bits[3] * supply
      let b4 = bits[4] * supply
      alter vk0 dc = $&b0
      alter vk1 dc = $&b1
      alter vk2 dc = $&b2
      alter vk3 dc = $&b3
      alter vk4 dc = $&b4
      if k eq 5
        alter vkr dc = 0
        echo "{$name}_trim_code = $&code"
        if code eq 0 or code eq 31
          echo "margin: the calibration of mode $&m ran out of codes"
          quit 1
        end
      end
    end

    * steps 7 to 10: settled reads of t, bracket 1 % of the target either side
    if k eq 6
      let low = centre - 0.01 * target
      let high = centre + 0.01 * target
      let ones = 0
      let ones_i = 0
      let ones_b = 0
    end
    if k ge 7 and k le 10
      let r_read = r_now
      let ones = ones + decision
      if decision
        let high = r_now
      else
        let low = r_now
      end
      let r_now = (low + high) / 2
      alter rtest = $&r_now
      if k eq 10
        let settled = r_now
        let settled_span = high - low
        let settled_seq_mv = m_seq_mv
        let settled_strobe_mv = m_strobe_mv
        * each case's bracket, 0.5 % of the target either side of the settled trip
        let low_i = settled - 0.005 * target
        let high_i = settled + 0.005 * target
        let low_b = low_i
        let high_b = high_i
        let r_i = settled
        let r_b = settled
        * the read current through the link, from the last settled read's strobe
        let i_link = -1
        let v_link = v(blt) - v(bltr)
        meas tran i_link find v_link at=$&t_probe
        let read_current = i_link / r_read
        if read_current lt 5u
          echo "margin: no read current measured in the last settled read of mode $&m"
          quit 1
        end
      end
    end

    * steps 11 to 22: n, then t, by turns; n intact in steps 11, 15 and 19, 50 kohm in 13, 17 and 21
    if k ge 11
      let phase = k - 11 - 4*floor((k - 11)/4)
      if phase eq 0 or phase eq 2
        let expect = phase eq 2
        if decision ne expect
          echo "margin: the neighbour's read at step $&k of mode $&m gave $&decision"
          quit 1
        end
        if phase eq 0
          alter rtest = $&r_i
        else
          alter rtest = $&r_b
        end
      else
        if phase eq 1
          let ones_i = ones_i + decision
          if decision
            let high_i = r_i
          else
            let low_i = r_i
          end
          let r_i = (low_i + high_i) / 2
          let seq_i_mv = m_seq_mv
          let strobe_i_mv = m_strobe_mv
          alter rnbr = 50k
        else
          let ones_b = ones_b + decision
          if decision
            let high_b = r_b
          else
            let low_b = r_b
          end
          let r_b = (low_b + high_b) / 2
          let seq_b_mv = m_seq_mv
          let strobe_b_mv = m_strobe_mv
          alter rnbr = 1m
        end
      end
    end
    resume
    let k = k + 1
  end

  let last = length(time) - 1
  if time[last] lt t_end - 1p
    echo "margin: the transient of mode $&m ended at $&time[last] s, short of its end"
    quit 1
  end
  * A bisection whose reads all went one way may have its trip outside the bracket, so it
  * holds no trip point.
  if ones eq 0 or ones eq 4
    echo "margin: the settled reads of mode $&m all went one way, so the trip is outside the bracket"
    quit 1
  end
  if ones_i eq 0 or ones_i eq 3
    echo "margin: the reads of mode $&m after an intact neighbour all went one way, so the trip is outside the bracket"
    quit 1
  end
  if ones_b eq 0 or ones_b eq 3
    echo "margin: the reads of mode $&m after a 50 kohm neighbour all went one way, so the trip is outside the bracket"
    quit 1
  end
  let read_current_ua = read_current * 1e6
  let resolution_pct = settled_span / target * 100
  let shift_intact_pct = (r_i - settled) / target * 100
  let shift_blown_pct = (r_b - settled) / target * 100
  let shift_intact_mv = (r_i - settled) * read_current * 1e3
  let shift_blown_mv = (r_b - settled) * read_current * 1e3
  let settled_pct = ((settled + $link) / target - 1) * 100
  let read_intact_pct = ((r_i + $link) / target - 1) * 100
  let read_blown_pct = ((r_b + $link) / target - 1) * 100
  echo "{$name}_read_current_ua = $&read_current_ua"
  echo "{$name}_resolution_pct = $&resolution_pct"
  echo "{$name}_shift_intact_pct = $&shift_intact_pct"
  echo "{$name}_shift_blown_pct = $&shift_blown_pct"
  echo "{$name}_shift_intact_mv = $&shift_intact_mv"
  echo "{$name}_shift_blown_mv = $&shift_blown_mv"
  echo "{$name}_settled_read_pct = $&settled_pct"
  echo "{$name}_read_intact_pct = $&read_intact_pct"
  echo "{$name}_read_blown_pct = $&read_blown_pct"
  echo "{$name}_settled_seq_mv = $&settled_seq_mv"
  echo "{$name}_settled_strobe_mv = $&settled_strobe_mv"
  echo "{$name}_after_intact_seq_mv = $&seq_i_mv"
  echo "{$name}_after_intact_strobe_mv = $&strobe_i_mv"
  echo "{$name}_after_blown_seq_mv = $&seq_b_mv"
  echo "{$name}_after_blown_strobe_mv = $&strobe_b_mv"
  let at = 2*(m - 1)
  let shifts[$&at] = shift_intact_pct
  let at = at + 1
  let shifts[$&at] = shift_blown_pct
  let at = 3*(m - 1)
  let reads[$&at] = settled_pct
  let at = at + 1
  let reads[$&at] = read_intact_pct
  let at = at + 1
  let reads[$&at] = read_blown_pct
  let m = m + 1
end

* Each row's figure: the larger of the operating point's error plus the shift after either
* neighbour, and the transient read's own error after either neighbour moved by the operating
* points' difference between vqps 3.2 V and 0 V.
let m = 1
while m le 2
  if m eq 1
    set name = high
  else
    set name = low
  end
  let qv = 0
  while qv le 1
    if qv eq 0
      set tag = vqps0
    else
      set tag = vqps32
    end
    let op = op_pct[2*(m - 1) + qv]
    let vqps_move = op - op_pct[2*(m - 1)]
    let cases = vector(4)
    let cases[0] = abs(op + shifts[2*(m - 1)])
    let cases[1] = abs(op + shifts[2*(m - 1) + 1])
    let cases[2] = abs(reads[3*(m - 1) + 1] + vqps_move)
    let cases[3] = abs(reads[3*(m - 1) + 2] + vqps_move)
    let op_error = abs(op)
    let error_pct = vecmax(cases)
    echo "{$name}_op_error_pct_{$tag} = $&op_error"
    echo "{$name}_error_pct_{$tag} = $&error_pct"
    let qv = qv + 1
  end
  let m = m + 1
end

* the inputs' highest level at a threshold, against the core's 0.2 V of headroom
let input_max_mv = vecmax(levels)
echo "input_max_mv = $&input_max_mv"
.endc
.end

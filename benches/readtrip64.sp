etfuse64 read settling: transient trip points of a normal read after an intact and after a blown neighbour, against a settled read
.include $ROOT/spice/efuse.spice
.include $ROOT/spice/fusecell.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/rowdriver.spice
.include $ROOT/spice/wellswitch.spice
.include $ROOT/spice/array64.spice
.include $ROOT/spice/refcal64.spice

* Column t is read after column n, whose fuse is intact and 50 kohm by turns. The controller's
* edges come from sources, 0.35 ns after each clock edge as d_cosim and its bridges give them.

* step schedule, 200 ns a step
* | steps    | selected      | use                                                        |
* | 0 to 5   | leg 8         | a dropped strobe, then the controller's five trials        |
* | 6 to 12  | t throughout  | a dropped strobe, then six settled reads that bisect t     |
* | 13 to 36 | n, t by turns | one bisection step a read of t, after each neighbour       |

* vqps at 0 V, where Pc's drain holds the most capacitance
.param t_first=300n t_step=200n t_edge=0.15n t_out=0.35n
.param f6={t_first + 6*t_step} f12={t_first + 12*t_step} f13={t_first + 13*t_step} f14={t_first + 14*t_step}
.param t_end={t_first + 37*t_step}
* bisection brackets, ohm about Rcal less the neck and about the settled trip
.param settled_low=-200 settled_high=200 after_low=-100 after_high=300
.param r_test=9k r_nbr=1m

* supplies
Vdd vdd 0 {vdd}
Vqps vqps 0 0
Xwell vdd vqps vmax wellswitch

* controller outputs, as etfuse64's top buffers them through kit cells
* selects: leg 8 for steps 0 to 5; t for steps 6 to 13 and every second step from 15; n every
* second step from 14 (two sources in series for t, which are never high together)
Vleg sel8_a 0 PWL(0 {vdd} {f6+t_out} {vdd} {f6+t_out+t_edge} 0)
Vtw tw 0 PWL(0 0 {f6+t_out} 0 {f6+t_out+t_edge} {vdd} {f13+t_out} {vdd} {f13+t_out+t_edge} 0)
Vtp selt_a tw PULSE(0 {vdd} {f14+t_out} {t_edge} {t_edge} {t_step-t_edge} {2*t_step})
Vnp seln_a 0 PULSE(0 {vdd} {f13+t_out} {t_edge} {t_edge} {t_step-t_edge} {2*t_step})
* legs 9 and 10 off
Vl9 sel9_a 0 0
Vl10 sel10_a 0 0

* clock, cmp_en and eq as the controller gives them; the strobe and the input equaliser's drive
* come through the top's kit cells
Vclk clk_i 0 PULSE(0 {vdd} {t_first-50n} {t_edge} {t_edge} {50n-t_edge} 100n)
Vcmp cmp_en_a 0 PULSE(0 {vdd} {t_first+100n+t_out} {t_edge} {t_edge} {100n-t_edge} {t_step})
Veq eq_a 0 PULSE({vdd} 0 {t_first+100n+t_out} {t_edge} {t_edge} {100n-t_edge} {t_step})
* The settled reads of steps 7 to 12 go without the equaliser, whose flop sees cmp_en only
* through a bench gate.
Vpen pre_en 0 PWL(0 {vdd} {f6+120n} {vdd} {f6+120n+t_edge} 0 {f12+20n} 0 {f12+20n+t_edge} {vdd})

* normal mode, powered: pd_a low, imode 00
Vpd pd_an 0 0
Vpdb pdb 0 {vdd}
Vim0 imode0 0 0
Vim0b imode0b 0 {vdd}
Vim1b imode1b 0 {vdd}

* reset released, as in a read
Vrst rst_n 0 {vdd}

* read path; the column under test returns through the legs' copy of the mean read-path wire
.include $ROOT/benches/read64.spi
.subckt wire_t a b
Xw a b legwire
.ends wire_t

* one armed stop a step, 40 ns after its strobe, where q has settled and the next column is not
* yet selected; each is disarmed at its first pause (the trip bench's windows)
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
Varm23 arm23 0 1
Varm24 arm24 0 1
Varm25 arm25 0 1
Varm26 arm26 0 1
Varm27 arm27 0 1
Varm28 arm28 0 1
Varm29 arm29 0 1
Varm30 arm30 0 1
Varm31 arm31 0 1
Varm32 arm32 0 1
Varm33 arm33 0 1
Varm34 arm34 0 1
Varm35 arm35 0 1
Varm36 arm36 0 1

* timing and brackets for the control block
.csparam supply={vdd} t_first={t_first} t_step={t_step} t_lag={t_lag} t_window={t_window}
.csparam t_end={t_end} settled_low={settled_low} settled_high={settled_high}
.csparam after_low={after_low} after_high={after_high}

* reltol of 2e-4 with KLU and trapezoidal integration, as in etfuse's trip bench
.option method=trap reltol=2e-4 rshunt=1e12 klu

.control
let half_supply = supply/2
let k = 0
while k < 37
  let t_stop = t_first + k*t_step + 150n + t_lag
  let t_stop_end = t_stop + t_window
  stop when time ge $&t_stop when time lt $&t_stop_end when v(arm{$&k}) gt 0.5
  let k = k + 1
end
save v(ncom) v(nref) v(q) v(blt) v(bltr) v(copy_top) v(link_top) v(pre) v(strobe)
save v(arm0) v(arm1) v(arm2) v(arm3) v(arm4) v(arm5) v(arm6) v(arm7) v(arm8) v(arm9) v(arm10) v(arm11) v(arm12) v(arm13)
save v(arm14) v(arm15) v(arm16) v(arm17) v(arm18) v(arm19) v(arm20) v(arm21) v(arm22) v(arm23) v(arm24) v(arm25) v(arm26) v(arm27)
save v(arm28) v(arm29) v(arm30) v(arm31) v(arm32) v(arm33) v(arm34) v(arm35) v(arm36)
tran 1n $&t_end 0 5n

* the controller's search on leg 8, from code 16 with the trial bit 16
let code = 16
let trial = 16
let bits = vector(5)
let k = 0
while k < 37
  let last = length(time) - 1
  if time[last] ge t_end - 1p
    echo "readtrip: the transient ended before the stop of step $&k"
    quit 1
  end
  alter varm$&k dc = 0
  let level = v(q)[last] / supply
  let decision = level gt 0.5
  let f_k = t_first + k*t_step
  let t_seq = f_k + 100n + 1n
  let t_probe = f_k + 145n
  let m_seq = 9
  let m_strobe = 9
  let vmargin = v(ncom) - v(nref)
  meas tran m_seq find vmargin at=$&t_seq
  meas tran m_strobe find vmargin at=$&t_probe
  if m_seq gt 8 or m_strobe gt 8
    echo "readtrip: no margin measured at step $&k"
    quit 1
  end
  let m_seq_mv = m_seq * 1e3
  let m_strobe_mv = m_strobe * 1e3

  * step 0: the bench copies give Rcal and the neck at this corner, and the first link under test
  * sits at Rcal less the neck
  if k eq 0
    let rcal = v(copy_top)[last] / 20u
    let neck = v(link_top)[last] / 1m
    let rcal_kohm = rcal * 1e-3
    echo "rcal_kohm = $&rcal_kohm"
    let centre = rcal - neck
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
      echo "trim_code = $&code"
      let cal_error = (code eq 0) + (code eq 31)
      echo "cal_err = $&cal_error"
      if cal_error gt 0
        echo "readtrip: the calibration ran out of codes"
        quit 1
      end
    end
  end

  * steps 7 to 12: settled reads of t
  if k eq 6
    let low = centre + settled_low
    let high = centre + settled_high
    let ones = 0
    let ones_i = 0
    let ones_b = 0
  end
  if k ge 7 and k le 12
    let r_read = r_now
    let ones = ones + decision
    if decision
      let high = r_now
    else
      let low = r_now
    end
    let r_now = (low + high) / 2
    alter rtest = $&r_now
    echo "settled{$&k} = $&decision seq $&m_seq_mv mV strobe $&m_strobe_mv mV"
    if k eq 12
      let settled = r_now
      let settled_span = high - low
      let settled_seq_mv = m_seq_mv
      let settled_strobe_mv = m_strobe_mv
      * each case's bracket about the settled trip
      let low_i = settled + after_low
      let high_i = settled + after_high
      let low_b = low_i
      let high_b = high_i
      let r_i = (low_i + high_i) / 2
      let r_b = r_i
      * the current through the link at the settled trip, from the last settled read's strobe
      let i_link = -1
      let v_link = v(blt) - v(bltr)
      meas tran i_link find v_link at=$&t_probe
      let read_current = i_link / r_read
      if read_current lt 5u
        echo "readtrip: no read current measured in the last settled read"
        quit 1
      end
    end
  end

  * steps 13 to 36: n, then t, by turns; the neighbour intact in steps 13, 17, ... and blown in 15, 19, ...
  if k ge 13
    let phase = k - 13 - 4*floor((k - 13)/4)
    if phase eq 0 or phase eq 2
      * a neighbour's read: it must read right; then the link under test for the read to come
      let expect = phase eq 2
      if decision ne expect
        echo "readtrip: the neighbour's read at step $&k gave $&decision"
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
        echo "after_intact{$&k} = $&decision seq $&m_seq_mv mV strobe $&m_strobe_mv mV"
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
        echo "after_blown{$&k} = $&decision seq $&m_seq_mv mV strobe $&m_strobe_mv mV"
        alter rnbr = 1m
      end
    end
  end
  resume
  let k = k + 1
end

let last = length(time) - 1
if time[last] lt t_end - 1p
  echo "readtrip: the transient ended at $&time[last] s, short of its end"
  quit 1
end

* A bisection whose reads all went one way may have its trip outside the bracket, so it holds
* no trip point. The midpoint of the last interval is never at the bracket's end, so the end
* itself tells nothing.
if ones eq 0 or ones eq 6
  echo "readtrip: the settled reads all went one way, so the trip is outside the bracket"
  quit 1
end
if ones_i eq 0 or ones_i eq 6
  echo "readtrip: the reads after an intact neighbour all went one way, so the trip is outside the bracket"
  quit 1
end
if ones_b eq 0 or ones_b eq 6
  echo "readtrip: the reads after a blown neighbour all went one way, so the trip is outside the bracket"
  quit 1
end
let read_current_ua = read_current * 1e6
echo "read_current_ua = $&read_current_ua"
let settled_trip_kohm = settled * 1e-3
echo "settled_trip_kohm = $&settled_trip_kohm"
let resolution_mv = settled_span * read_current * 1e3
echo "resolution_mv = $&resolution_mv"
let shift_intact_mv = (r_i - settled) * read_current * 1e3
let shift_blown_mv = (r_b - settled) * read_current * 1e3
echo "shift_intact_mv = $&shift_intact_mv"
echo "shift_blown_mv = $&shift_blown_mv"
let shift_mv = abs(shift_intact_mv)
if abs(shift_blown_mv) gt shift_mv
  let shift_mv = abs(shift_blown_mv)
end
echo "shift_mv = $&shift_mv"
echo "settled_seq_mv = $&settled_seq_mv"
echo "settled_strobe_mv = $&settled_strobe_mv"
echo "after_intact_seq_mv = $&seq_i_mv"
echo "after_intact_strobe_mv = $&strobe_i_mv"
echo "after_blown_seq_mv = $&seq_b_mv"
echo "after_blown_strobe_mv = $&strobe_b_mv"
.endc
.end

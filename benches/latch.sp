* latch testbench, decisions at both common-mode extremes with kickback and supply current

* supplies, the latch on a source of its own so that its current can be read
vsupply vdd 0 {vdd}
vlatch vdd_latch 0 {vdd}

* strobe, 50 ns pulses every 200 ns, inverted by a kit cell as in etfuse
vstrobe strobe 0 pwl(0 0
+ 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0
+ 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0
+ 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0
+ 700n 0 700.1n {vdd} 750n {vdd} 750.1n 0
+ 900n 0 900.1n {vdd} 950n {vdd} 950.1n 0)
xstrobe clkb strobe vdd 0 sg13g2_inv_1
cwire_clkb clkb 0 5f

* inputs through the preamp's output impedance
* Each input is applied 100 ns before its strobe: -1, +1, -1 mV at 0.20 V, then +1, -1 mV at 0.47 V.
* The first decision only sets q, so that each of the four measured decisions toggles it.
vsourcep sourcep 0 pwl(0 0.1995
+ 201n 0.1995 202n 0.2005 401n 0.2005 402n 0.1995
+ 601n 0.1995 602n 0.4705 801n 0.4705 802n 0.4695)
vsourcen sourcen 0 pwl(0 0.2005
+ 201n 0.2005 202n 0.1995 401n 0.1995 402n 0.2005
+ 601n 0.2005 602n 0.4695 801n 0.4695 802n 0.4705)
rsourcep sourcep inp 200k
rsourcen sourcen inn 200k
csourcep inp 0 30f
csourcen inn 0 30f

xlatch inp inn clkb q qb vdd_latch 0 latch

* next stage on both outputs
xbufferq bufferq q vdd 0 sg13g2_buf_1
xbufferqb bufferqb qb vdd 0 sg13g2_buf_1
cwire_q q 0 3f
cwire_qb qb 0 3f

.option method=gear reltol=1e-4
.save v(strobe) v(clkb) v(q) v(inp) v(inn) v(sourcep) v(sourcen) i(vlatch)
.save v(xlatch.tail) v(xlatch.outp) v(xlatch.outn)

.control
* A 20 ps step limit gives the decision time of a 5 ps run to within 1 ps.
tran 20p 1100n 0 20p

let half = v(clkb)[0] / 2
let diff = v(inp) - v(inn)
let expected = unitvec(4)
let expected[1] = 0
let expected[3] = 0

let t_decide = 1000n * unitvec(4)
let q_evaluate = 0 * unitvec(4)
let q_held = 0 * unitvec(4)
let kick = 0 * unitvec(4)
let kick_diff = 0 * unitvec(4)
let recovery = 0 * unitvec(4)
let vsg = 0 * unitvec(4)
let deviation = 0 * unitvec(4)

* decisions 1 to 4
let k = 1
while k < 5
  let edge = 100n + 200n * k
  let from = edge - 1n
  let to = edge + 49n

  * decision time, from the strobe edge to q, both at vdd/2, with the kit inverter included
  let t_strobe = -1
  let t_q = -1
  meas tran t_strobe when v(strobe)=$&half rise=1 from=$&from to=$&to
  meas tran t_q when v(q)=$&half cross=1 from=$&from to=$&to
  if t_strobe > 0
    if t_q > t_strobe
      let t_decide[k - 1] = t_q - t_strobe
    end
  end

  * q halfway through evaluation and just before the next strobe
  let at_evaluate = edge + 25n
  let at_held = edge + 195n
  meas tran q_mid find v(q) at=$&at_evaluate
  meas tran q_late find v(q) at=$&at_held
  if q_mid > half
    let q_evaluate[k - 1] = 1
  end
  if q_late > half
    let q_held[k - 1] = 1
  end

  * kickback over evaluation and the first 50 ns of reset
  let before = edge - 0.5n
  let window = edge + 100n
  meas tran inp_before find v(inp) at=$&before
  meas tran inp_max max v(inp) from=$&edge to=$&window
  meas tran inp_min min v(inp) from=$&edge to=$&window
  meas tran inn_before find v(inn) at=$&before
  meas tran inn_max max v(inn) from=$&edge to=$&window
  meas tran inn_min min v(inn) from=$&edge to=$&window
  let deviation[0] = abs(inp_max - inp_before)
  let deviation[1] = abs(inp_min - inp_before)
  let deviation[2] = abs(inn_max - inn_before)
  let deviation[3] = abs(inn_min - inn_before)
  let kick[k - 1] = vecmax(deviation)
  meas tran diff_before find diff at=$&before
  meas tran diff_max max diff from=$&edge to=$&window
  meas tran diff_min min diff from=$&edge to=$&window
  let deviation[0] = abs(diff_max - diff_before)
  let deviation[1] = abs(diff_min - diff_before)
  let deviation[2] = 0
  let deviation[3] = 0
  let kick_diff[k - 1] = vecmax(deviation)

  * input error just before the next strobe, 100 ns after the next input step
  let settled = edge + 199.5n
  meas tran inp_settled find v(inp) at=$&settled
  meas tran sourcep_settled find v(sourcep) at=$&settled
  meas tran inn_settled find v(inn) at=$&settled
  meas tran sourcen_settled find v(sourcen) at=$&settled
  let deviation[0] = abs(inp_settled - sourcep_settled)
  let deviation[1] = abs(inn_settled - sourcen_settled)
  let recovery[k - 1] = vecmax(deviation)

  * pair VSG when the winning StrongARM output crosses vdd/2
  let t_side = -1
  if k = 1 or k = 3
    meas tran t_side when v(xlatch.outn)=$&half rise=1 from=$&from to=$&to
  else
    meas tran t_side when v(xlatch.outp)=$&half rise=1 from=$&from to=$&to
  end
  if t_side > 0
    meas tran tail_at find v(xlatch.tail) at=$&t_side
    meas tran inp_at find v(inp) at=$&t_side
    let vsg[k - 1] = tail_at - inp_at
  end
  let k = k + 1
end

* average latch current over the four decisions
let period_from = 200n
let period_to = 1000n
meas tran charge integ i(vlatch) from=$&period_from to=$&period_to

let t_ns = t_decide * 1e9
let t_decide_rise_low_ns = t_ns[0]
let t_decide_fall_low_ns = t_ns[1]
let t_decide_rise_high_ns = t_ns[2]
let t_decide_fall_high_ns = t_ns[3]
let t_decide_ns = vecmax(t_ns)
let q_plus_low = q_held[0]
let q_minus_low = q_held[1]
let q_plus_high = q_held[2]
let q_minus_high = q_held[3]
let decision_errors = 4 * mean(abs(q_evaluate - expected)) + 4 * mean(abs(q_held - expected))
let kickback_mv = vecmax(kick) * 1e3
let kickback_diff_mv = vecmax(kick_diff) * 1e3
let input_recovery_uv = vecmax(recovery) * 1e6
let vsg_pair_mv = vecmin(vsg) * 1e3
let idd_ua = -charge / (period_to - period_from) * 1e6

echo "t_decide_rise_low_ns = $&t_decide_rise_low_ns"
echo "t_decide_fall_low_ns = $&t_decide_fall_low_ns"
echo "t_decide_rise_high_ns = $&t_decide_rise_high_ns"
echo "t_decide_fall_high_ns = $&t_decide_fall_high_ns"
echo "t_decide_ns = $&t_decide_ns"
echo "q_plus_low = $&q_plus_low"
echo "q_minus_low = $&q_minus_low"
echo "q_plus_high = $&q_plus_high"
echo "q_minus_high = $&q_minus_high"
echo "decision_errors = $&decision_errors"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "input_recovery_uv = $&input_recovery_uv"
echo "vsg_pair_mv = $&vsg_pair_mv"
echo "idd_ua = $&idd_ua"
.endc
.end

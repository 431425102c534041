etfuse latch: the latch's own offset with out and diode forced, and its share at the preamp input
* bias, front end and core; the fuse side is a bench resistor, balanced against the reference
Vsup vdd 0 {vdd}

* bias sink, 10 uA mirrored by NMOS from a bench rail
Vbench vbench 0 {vdd}
Ibref vbench nsink 10u
XMsd nsink nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsk ibias nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* static gates through 1 kohm: code 16, rounding unit on the dump, bias on
Vhigh high 0 {vdd}
Rc4 high code4 1k
Rcb4 0 codeb4 1k
Rc3 0 code3 1k
Rcb3 high codeb3 1k
Rc2 0 code2 1k
Rcb2 high codeb2 1k
Rc1 0 code1 1k
Rcb1 high codeb1 1k
Rc0 0 code0 1k
Rcb0 high codeb0 1k
Rr 0 round 1k
Rrb high roundb 1k
Rpd 0 pd 1k
Rpdb high pdb 1k

* Seq closed from 1 to 200 ns and from 250 to 450 ns, open after
Veq eq_in 0 PWL(0 0 1n 0 1.3n {vdd} 200n {vdd} 200.3n 0 250n 0 250.3n {vdd} 450n {vdd} 450.3n 0)
Xeq eq eq_in vdd 0 sg13g2_buf_1
* strobes every 100 ns from 550 ns, each 50 ns high as the clock gate passes them, through
* the kit inverter that drives the latch tail. The first one is driven by the preamp, for
* the kickback, and the others by the forcing sources. The 50 ns of reset between them clear
* the latch: decisions made after a 0 and after a 1 trip at the same input.
Vstb stb 0 PULSE(0 {vdd} 550n 0.3n 0.3n 49.7n 100n)
Xclkb clkb stb vdd 0 sg13g2_inv_1
Xqbuf qbuf q vdd 0 sg13g2_buf_1

* fuse side: the input source in series with a resistor that the control block balances;
* the input sits 1 mV above balance until 250 ns and 1 mV below it after
.param rin=8k
Rin ncom fin {rin}
Vin fin delta 0
Vdelta delta 0 PWL(0 1m 250n 1m 250.3n -1m)

* front end with every input deselected, so ncom carries its nine off T-switches
Rsel0 0 sel0 1k
Rselb0 high selb0 1k
Rsel1 0 sel1 1k
Rselb1 high selb1 1k
Rsel2 0 sel2 1k
Rselb2 high selb2 1k
Rsel3 0 sel3 1k
Rselb3 high selb3 1k
Rsel4 0 sel4 1k
Rselb4 high selb4 1k
Rsel5 0 sel5 1k
Rselb5 high selb5 1k
Rsel6 0 sel6 1k
Rselb6 high selb6 1k
Rsel7 0 sel7 1k
Rselb7 high selb7 1k
Rsel8 0 sel8 1k
Rselb8 high selb8 1k
Rfuse0 fuse0 0 8k
Rfuse1 fuse1 0 8k
Rfuse2 fuse2 0 8k
Rfuse3 fuse3 0 8k
Rfuse4 fuse4 0 8k
Rfuse5 fuse5 0 8k
Rfuse6 fuse6 0 8k
Rfuse7 fuse7 0 8k
Rim0 0 imode0 1k
Rimb0 high imode0b 1k
Rimb1 high imode1b 1k

Xbias ibias nref ncom vtail pbias pd pdb imode0 imode0b imode1b vdd 0 bias
Xfront ncom nref fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vdd 0 front
Xcore ncom nref out diode vtail pbias code0 code1 code2 code3 code4 codeb0 codeb1 codeb2 codeb3 codeb4 round roundb clkb eq q qb vdd 0 core

* wire loads, as estimated in the top cell
Cw_ncom ncom 0 20f
Cw_nref nref 0 20f
Cw_vtail vtail 0 10f
Cw_pbias pbias 0 20f
Cw_clkb clkb 0 5f
Cw_eq eq 0 5f

* out and diode forced through 10 ohm once the strobe gain is measured, open before
.param rforce=1e12
Vforce_out force_out 0 0
Vforce_diode force_diode 0 0
Rforce_out force_out out {rforce}
Rforce_diode force_diode diode {rforce}

* one armed stop a window, each disarmed at its first pause
Varm_force arm_force 0 1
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

.control
* Fuse side balanced against the reference. The preamp's own offset (0.4 mV sigma) is
* not nulled, because the strobe gain is taken from the difference of the two steps.
alter vdelta pwl = [ 0 0 1 0 ]
op
let correction = (v(nref) - v(ncom)) / abs(i(vin))
let rin_balanced = 8k + correction
alter rin = $&rin_balanced
alter vdelta pwl = [ 0 1m 250n 1m 250.3n -1m ]

save v(out) v(diode) v(q) v(vdd) v(arm_force)
+ v(arm0) v(arm1) v(arm2) v(arm3) v(arm4) v(arm5) v(arm6) v(arm7) v(arm8) v(arm9) v(arm10) v(arm11)
+ v(arm12) v(arm13)

* stops: after the strobe gain and the kickback, then 60 ns after each forced strobe, with
* the latch back in reset
stop when time ge 610n when time lt 614n when v(arm_force) gt 0.5
let k = 0
while k < 14
  let t_next = 710n + k * 100n
  let t_next_end = t_next + 4n
  stop when time ge $&t_next when time lt $&t_next_end when v(arm{$&k}) gt 0.5
  let k = k + 1
end

tran 1n 2010n 0 5n
alter varm_force dc = 0

* strobe gain: out against diode 50 ns after Seq opens, at 1 mV above and below balance
let vsplit = v(out) - v(diode)
let split_plus = 9
let split_minus = 9
meas tran split_plus find vsplit at=250n
meas tran split_minus find vsplit at=500n
if split_plus gt 8 or split_minus gt 8
  echo "latch: no split measured for the strobe gain"
  quit 1
end
let strobe_gain = (split_plus - split_minus) / 2m

* kickback: the largest change of out against diode in the 6 ns after the first strobe,
* with the preamp driving them at 1 mV below balance
let split_before = 9
meas tran split_before find vsplit at=549n
if split_before gt 8
  echo "latch: no split measured before the first strobe"
  quit 1
end
let kick = abs(vsplit - split_before)
let kick_max = -1
meas tran kick_max max kick from=550n to=556n
if kick_max lt 0
  echo "latch: no kickback measured"
  quit 1
end
let last = length(time) - 1
let common = v(diode)[last]
let supply = v(vdd)[last]
let half_supply = supply / 2
alter rforce_out = 10
alter rforce_diode = 10

* The bracket's ends are decided first, so a trip outside it fails instead of
* converging on an end; eight halvings follow. For the decision time, a decision 20 mV
* below the trip is followed by one 2 mV above it (four times the last bracket), then
* the same mirrored, so that q is timed rising and falling.
let low = -60m
let high = 60m
let k = 0
let split = low
while k < 14
  let v_out = common + split / 2
  let v_diode = common - split / 2
  alter vforce_out dc = $&v_out
  alter vforce_diode dc = $&v_diode
  resume
  alter varm$&k dc = 0
  let last = length(time) - 1
  let level = v(q)[last] / supply
  if level gt 0.1 and level lt 0.9
    echo "latch: q at $&level of the supply after decision $&k"
    quit 1
  end
  let decision = level gt 0.5
  if k eq 0 and decision
    echo "latch: trip below the bracket"
    quit 1
  end
  if k eq 1 and not decision
    echo "latch: trip above the bracket"
    quit 1
  end
  if k gt 1 and k lt 10
    if decision
      let high = split
    else
      let low = split
    end
  end
  let k = k + 1
  let split = (low + high) / 2
  if k eq 1
    let split = high
  end
  if k eq 10
    let trip = (low + high) / 2
    let split = trip - 20m
  end
  if k eq 11
    let split = trip + 2m
  end
  if k eq 12
    let split = trip + 20m
  end
  if k eq 13
    let split = trip - 2m
  end
end
resume

let t_rise = -1
meas tran t_rise when v(q)=$&half_supply rise=1 from=1750n to=1800n
if t_rise lt 0
  echo "latch: q did not rise at 2 mV above the trip"
  quit 1
end
let t_fall = -1
meas tran t_fall when v(q)=$&half_supply fall=1 from=1950n to=2000n
if t_fall lt 0
  echo "latch: q did not fall at 2 mV below the trip"
  quit 1
end
let rise_ns = (t_rise - 1750n) * 1e9
let fall_ns = (t_fall - 1950n) * 1e9
let decide_ns = rise_ns
if fall_ns gt rise_ns
  let decide_ns = fall_ns
end
let latch_offset_mv = trip * 1e3
let latch_share_mv = latch_offset_mv / strobe_gain
echo "latch_offset_mv = $&latch_offset_mv"
echo "strobe_gain = $&strobe_gain"
echo "latch_share_mv = $&latch_share_mv"
echo "decide_rise_ns = $&rise_ns"
echo "decide_fall_ns = $&fall_ns"
echo "decide_ns = $&decide_ns"
let kick_mv = kick_max * 1e3
echo "kick_mv = $&kick_mv"
rusage all
.endc

* Gear, since trapezoidal integration stopped one typ seed at a strobe with "timestep too
* small". Over seeds 1 to 3 at typ, slow_cold and fast_hot, reltol 2e-4 ended the offset search
* on the same step as 1e-4 in eight seeds, and one step (18.5 uV at the input) away in typ seed 2
* (design notes, "The latch bench at reltol 2e-4").
.option method=gear reltol=2e-4 rshunt=1e12
.end

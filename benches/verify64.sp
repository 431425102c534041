etfuse64 verify: a fuse that blows only to 10 kohm fails its verify and reads 1 in a normal read
.include $ROOT/spice/efuse.spice
.include $ROOT/spice/fusecell.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/rowdriver.spice
.include $ROOT/spice/wellswitch.spice
.include $ROOT/spice/array64.spice
.include $ROOT/spice/refcal64.spice
.include $ROOT/spice/etfuse64.spice
.include $ROOT/benches/pins64.spi

* fuse 0 (row 0, column 0) blows only to 10 kohm; every other fuse is intact. prog_go rises
* after the ready rise of prog_done at 3.4 us, and the run ends 0.1 us after the rise that
* follows the pulse and its verify read (12.0 us).
.param rb0=10k pb0=0
.param rb1=50k rb2=50k rb3=50k rb4=50k rb5=50k rb6=50k rb7=50k rb8=50k rb9=50k rb10=50k rb11=50k
+ rb12=50k rb13=50k rb14=50k rb15=50k rb16=50k rb17=50k rb18=50k rb19=50k rb20=50k rb21=50k rb22=50k
+ rb23=50k rb24=50k rb25=50k rb26=50k rb27=50k rb28=50k rb29=50k rb30=50k rb31=50k rb32=50k rb33=50k
+ rb34=50k rb35=50k rb36=50k rb37=50k rb38=50k rb39=50k rb40=50k rb41=50k rb42=50k rb43=50k rb44=50k
+ rb45=50k rb46=50k rb47=50k rb48=50k rb49=50k rb50=50k rb51=50k rb52=50k rb53=50k rb54=50k rb55=50k
+ rb56=50k rb57=50k rb58=50k rb59=50k rb60=50k rb61=50k rb62=50k rb63=50k
.param pb1=0 pb2=0 pb3=0 pb4=0 pb5=0 pb6=0 pb7=0 pb8=0 pb9=0 pb10=0 pb11=0 pb12=0 pb13=0 pb14=0
+ pb15=0 pb16=0 pb17=0 pb18=0 pb19=0 pb20=0 pb21=0 pb22=0 pb23=0 pb24=0 pb25=0 pb26=0 pb27=0 pb28=0
+ pb29=0 pb30=0 pb31=0 pb32=0 pb33=0 pb34=0 pb35=0 pb36=0 pb37=0 pb38=0 pb39=0 pb40=0 pb41=0 pb42=0
+ pb43=0 pb44=0 pb45=0 pb46=0 pb47=0 pb48=0 pb49=0 pb50=0 pb51=0 pb52=0 pb53=0 pb54=0 pb55=0 pb56=0
+ pb57=0 pb58=0 pb59=0 pb60=0 pb61=0 pb62=0 pb63=0

.param prog_mode=1 prog_addr=0
.param t_ramp=1u t_clock=1.05u t_reset=1.5u t_go=3.45u

* vdd stands at its level from the operating point on, with reset held for 1.5 us, and vqps
* ramps from 0 V over the first microsecond: with vqps at its level in the operating point,
* Newton, gmin and source stepping and the transient fallback all failed in the array deck at
* typ. A 1 us ramp of both supplies from 0 V stopped runs with "timestep too small" at two
* corners in the ramp, and the ramps are the program bench's. rshunt 1e10 carried runs past
* rising clock edges where 1e12 stopped. With the bias's precharge, reltol 5e-4 stopped the deck
* at typ at 5.15 us and abstol 1e-11 at sf_cold at 9.85 us; 4e-4 runs through at every corner.
* KLU stopped an earlier version of the deck at fast_hot at 2.55 us, and runs this one through
* at every corner with the sparse solver's figures and about a quarter less CPU. With the slower
* wlr edges tried in this cut, the deck stopped at sf_cold at 5.2511 us with either solver, and
* with abstol 1e-11 and the sparse solver it stopped at slow_cold at 9.4511 us once those edges
* were gone.
.param v_start=1 vq_start=0
* the bench's ground under the name the stress lists use
Vground vss 0 0
.option method=gear reltol=4e-4 rshunt=1e10 klu

* At the 1.08 V corners the XSPICE devices run at a truncation tolerance of 3 in place of the
* configuration's 7. With 7, the slow wlr edges stopped this deck with "timestep too small" at a
* clock edge at slow_cold (2.85 us). ngspice's own 1 ran it through at 764 to 849 s a run in CI,
* and 3 at 430 to 476 s with other runs beside it, at sf_cold, slow_cold and slow_hot, with
* prog_ok 0, the time above 8 mA within 0.3 ns and the hv stress and bl within 0.04 mV of 1.
.csparam supply={vdd}
* time and high level of the controller's reset check, 100 ns before reset release
.csparam reset_time={t_reset - 100n} reset_supply={vdd}
.control
source $ROOT/benches/etfuse64_reset.ngs
if supply lt 1.1
  set xtrtol=3
end
save v(valid) v(prog_done) v(prog_ok) i(v.xdut.xarray.xcell0.xfuse.xblow.vprobe)
* the 3.3 V devices of column 0, its cells and row 0's driver, for the stress once the link blows
save vdd vss vqps xdut.vmax xdut.colp_in0 xdut.xarray.bl0 xdut.xarray.pc0 xdut.xarray.wlp0
let r = 0
while r < 8
  let idx = 8 * r
  save xdut.xarray.wlp{$&r}_0 xdut.xarray.wlr{$&r}_0 xdut.xarray.cp{$&r}_0 xdut.xarray.cr{$&r}_0 xdut.xarray.xcell{$&idx}.f
  let r = r + 1
end
set b = xdut.xarray.xcol0
save {$b}.absent {$b}.pg {$b}.sel {$b}.selb {$b}.hold {$b}.x {$b}.rd {$b}.xshift.ina {$b}.xshift.inb {$b}.xshift.m1 {$b}.xshift.m2
set b = xdut.xarray.xrow0
save {$b}.on {$b}.onb {$b}.absent {$b}.xshift.ina {$b}.xshift.inb {$b}.xshift.m1 {$b}.xshift.m2
save $reset_high $reset_low
tran 1n 12.1u 0 5n
let last = length(time) - 1
if time[last] lt 12.09u
  echo "bench: the transient stopped before its end"
  quit 1
end
source $ROOT/benches/reset_check.ngs

* prog_ok is read on the rise of prog_done that follows the pulse, and a run whose pulse did
* not pass 8 mA for 1 us, or whose prog_done did not fall and rise again, counts as a pass
* of the fuse, which fails the row
* a measure that finds no crossing leaves its value at 0
let t_taken = 0
let t_done = 0
let t_8ma_up = 0
let t_8ma_down = 0
let ok_after = 0
meas tran t_taken when v(prog_done)=0.5 fall=1
meas tran t_done when v(prog_done)=0.5 rise=2
meas tran t_8ma_up when i(v.xdut.xarray.xcell0.xfuse.xblow.vprobe)=8m rise=1
meas tran t_8ma_down when i(v.xdut.xarray.xcell0.xfuse.xblow.vprobe)=8m fall=1
let t_above_8ma_us = (t_8ma_down - t_8ma_up) * 1e6
echo "pulse_above_8ma_us = $&t_above_8ma_us"
let pulse_first = (t_8ma_up gt t_taken) * (t_8ma_down lt t_done) * (t_above_8ma_us ge 1)
if pulse_first lt 0.5
  echo "bench: no pulse of 8 mA for 1 us before prog_done rose"
end
meas tran ok_after find v(prog_ok) at=$&t_done
let prog_ok = (ok_after gt 0.5) + (pulse_first lt 0.5)
echo "prog_ok = $&prog_ok"
* 3.3 V devices of column 0, its cells and row 0's driver, from each device's own terminals,
* and each hv PMOS's gate against its well, over the run: once fuse 0's link has blown, bl0
* stands at vqps for the rest of the pulse, and so do the f nodes of the column's other cells
let hv = -1
set hv_name = none
set a = xdut.xarray
let r = 0
while r < 8
  let idx = 8 * r
  let gate_mp = v({$a}.wlp{$&r}_0)
  let gate_mr = v({$a}.wlr{$&r}_0)
  let drain = v({$a}.xcell{$&idx}.f)
  let worst = vecmax(abs(gate_mp - v({$a}.cp{$&r}_0)))
  let other = vecmax(abs(gate_mp - drain))
  if other > worst
    let worst = other
  end
  if worst > hv
    let hv = worst
    set hv_name = {$a}.xcell{$&idx}.xmp
  end
  let worst = vecmax(abs(gate_mr - v({$a}.cr{$&r}_0)))
  let other = vecmax(abs(gate_mr - drain))
  if other > worst
    let worst = other
  end
  if worst > hv
    let hv = worst
    set hv_name = {$a}.xcell{$&idx}.xmr
  end
  let r = r + 1
end
set b = {$a}.xcol0
set q = {$a}.pc0
set gates = ( {$b}.absent {$b}.pg {$b}.pg {$b}.sel xdut.colp_in0 {$b}.hold vdd {$b}.xshift.ina {$b}.xshift.inb vdd vdd {$b}.sel {$b}.selb vss vdd {$b}.absent )
set drains = ( {$a}.bl0 {$b}.pg {$a}.bl0 {$b}.pg {$b}.pg {$a}.bl0 {$a}.bl0 {$b}.xshift.m1 {$b}.xshift.m2 {$b}.selb {$b}.sel {$b}.selb {$b}.sel {$b}.absent {$b}.absent {$b}.sel )
set sources = ( vss $q $q $q {$b}.x vss {$b}.rd vss vss {$b}.xshift.m1 {$b}.xshift.m2 $q $q $q vss vss )
set names = ( xnm xpd xpc xpu xmc xnh xmi xshift.xn1 xshift.xn2 xshift.xc1 xshift.xc2 xshift.xp1 xshift.xp2 xshift.xpd xshift.xnd xshift.xnf )
let k = 1
while k le 16
  set g = $gates[$&k]
  set d = $drains[$&k]
  set s = $sources[$&k]
  let worst = vecmax(abs(v($g) - v($s)))
  let other = vecmax(abs(v($g) - v($d)))
  if other > worst
    let worst = other
  end
  if worst > hv
    let hv = worst
    set hv_name = {$b}.$names[$&k]
  end
  let k = k + 1
end
set b = {$a}.xrow0
set gates = ( {$b}.onb {$b}.onb {$b}.xshift.ina {$b}.xshift.inb vdd vdd {$b}.on {$b}.onb vss vdd {$b}.absent )
set drains = ( {$a}.wlp0 {$a}.wlp0 {$b}.xshift.m1 {$b}.xshift.m2 {$b}.onb {$b}.on {$b}.onb {$b}.on {$b}.absent {$b}.absent {$b}.on )
set sources = ( vqps vss vss vss {$b}.xshift.m1 {$b}.xshift.m2 vqps vqps vqps vss vss )
set names = ( xpo xno xshift.xn1 xshift.xn2 xshift.xc1 xshift.xc2 xshift.xp1 xshift.xp2 xshift.xpd xshift.xnd xshift.xnf )
let k = 1
while k le 11
  set g = $gates[$&k]
  set d = $drains[$&k]
  set s = $sources[$&k]
  let worst = vecmax(abs(v($g) - v($s)))
  let other = vecmax(abs(v($g) - v($d)))
  if other > worst
    let worst = other
  end
  if worst > hv
    let hv = worst
    set hv_name = {$b}.$names[$&k]
  end
  let k = k + 1
end
set pmos_gates = ( {$a}.xcol0.pg {$a}.xcol0.pg {$a}.xcol0.sel {$a}.xcol0.sel {$a}.xcol0.selb vss {$a}.xrow0.onb {$a}.xrow0.on {$a}.xrow0.onb vss vqps vdd )
set pmos_names = ( xcol0.xpd xcol0.xpc xcol0.xpu xcol0.xshift.xp1 xcol0.xshift.xp2 xcol0.xshift.xpd xrow0.xpo xrow0.xshift.xp1 xrow0.xshift.xp2 xrow0.xshift.xpd xwell.xpdd xwell.xpqp )
let k = 1
while k le 12
  set g = $pmos_gates[$&k]
  let worst = vecmax(abs(v($g) - v(xdut.vmax)))
  if worst > hv
    let hv = worst
    set hv_name = $pmos_names[$&k]
  end
  let k = k + 1
end
let bl_blown_v = vecmax(v({$a}.bl0))
echo "hv_stress_v = $&hv"
echo "* 3.3 V device that sets it: $hv_name"
echo "bl_blown_v = $&bl_blown_v"
.endc
.end

etfuse64 program: one pulse on fuse 63, then vqps ramped with vdd present, vdd with vqps present, and vqps with vdd at 0 V
.include $ROOT/spice/efuse.spice
.include $ROOT/spice/fusecell.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/rowdriver.spice
.include $ROOT/spice/wellswitch.spice
.include $ROOT/spice/array64.spice

.param t_colp=0.5u t_cycle=100n t_pulse=5u t_ramp=2u t_edge=0.2n
.param t_wlp={t_colp+t_cycle} t_wlp_off={t_wlp+t_pulse} t_colp_off={t_wlp_off+t_cycle}
.param t_vqps_down=6u t_vqps_up={t_vqps_down+t_ramp+0.5u}
.param t_vdd_down={t_vqps_up+t_ramp+0.5u}
.param t_vqps_off={t_vdd_down+t_ramp+0.5u} t_vqps_on={t_vqps_off+t_ramp+0.5u}
.param t_vdd_up={t_vqps_on+t_ramp+0.5u} t_stop={t_vdd_up+t_ramp+0.5u}

* supplies, vqps through its pad and bond wire
* while vdd is at 0 V, vqps goes down and up once more: the level shifters' inputs mean
* nothing then, and the array must hold itself off from vqps alone
Vdd vdd 0 PWL(0 {vdd} {t_vdd_down} {vdd} {t_vdd_down+t_ramp} 0 {t_vdd_up} 0 {t_vdd_up+t_ramp} {vdd})
Vqps_pin vqps_pin 0 PWL(0 {vqps} {t_vqps_down} {vqps} {t_vqps_down+t_ramp} 0 {t_vqps_up} 0
+ {t_vqps_up+t_ramp} {vqps} {t_vqps_off} {vqps} {t_vqps_off+t_ramp} 0 {t_vqps_on} 0 {t_vqps_on+t_ramp} {vqps})
Rqps vqps_pin vqps 0.5
Vss vss 0 0
Xwell vdd vqps vmax wellswitch

* column 7 then row 7, one cycle apart, through kit cells on vdd
Vcolp_s colp_s 0 PWL(0 0 {t_colp} 0 {t_colp+t_edge} {vdd} {t_colp_off} {vdd} {t_colp_off+t_edge} 0)
Vwlp_s wlp_s 0 PWL(0 0 {t_wlp} 0 {t_wlp+t_edge} {vdd} {t_wlp_off} {vdd} {t_wlp_off+t_edge} 0)
Xbuf_colp colp_in7 colp_s vdd vss sg13g2_buf_1
Xbuf_wlp wlp_in7 wlp_s vdd vss sg13g2_buf_1

* every other input low, the mux deselected
Xlow_colp0 colp_in0 vss vdd vss sg13g2_buf_1
Xlow_colp1 colp_in1 vss vdd vss sg13g2_buf_1
Xlow_colp2 colp_in2 vss vdd vss sg13g2_buf_1
Xlow_colp3 colp_in3 vss vdd vss sg13g2_buf_1
Xlow_colp4 colp_in4 vss vdd vss sg13g2_buf_1
Xlow_colp5 colp_in5 vss vdd vss sg13g2_buf_1
Xlow_colp6 colp_in6 vss vdd vss sg13g2_buf_1
Xlow_wlp0 wlp_in0 vss vdd vss sg13g2_buf_1
Xlow_wlp1 wlp_in1 vss vdd vss sg13g2_buf_1
Xlow_wlp2 wlp_in2 vss vdd vss sg13g2_buf_1
Xlow_wlp3 wlp_in3 vss vdd vss sg13g2_buf_1
Xlow_wlp4 wlp_in4 vss vdd vss sg13g2_buf_1
Xlow_wlp5 wlp_in5 vss vdd vss sg13g2_buf_1
Xlow_wlp6 wlp_in6 vss vdd vss sg13g2_buf_1
Xlow_wlr0 wlr_in0 vss vdd vss sg13g2_buf_1
Xlow_wlr1 wlr_in1 vss vdd vss sg13g2_buf_1
Xlow_wlr2 wlr_in2 vss vdd vss sg13g2_buf_1
Xlow_wlr3 wlr_in3 vss vdd vss sg13g2_buf_1
Xlow_wlr4 wlr_in4 vss vdd vss sg13g2_buf_1
Xlow_wlr5 wlr_in5 vss vdd vss sg13g2_buf_1
Xlow_wlr6 wlr_in6 vss vdd vss sg13g2_buf_1
Xlow_wlr7 wlr_in7 vss vdd vss sg13g2_buf_1
Xlow_csel0 csel0 vss vdd vss sg13g2_buf_1
Xlow_csel1 csel1 vss vdd vss sg13g2_buf_1
Xlow_csel2 csel2 vss vdd vss sg13g2_buf_1
Xlow_csel3 csel3 vss vdd vss sg13g2_buf_1
Xlow_csel4 csel4 vss vdd vss sg13g2_buf_1
Xlow_csel5 csel5 vss vdd vss sg13g2_buf_1
Xlow_csel6 csel6 vss vdd vss sg13g2_buf_1
Xlow_csel7 csel7 vss vdd vss sg13g2_buf_1
Xhigh_cselb0 cselb0 vss vdd vss sg13g2_inv_1
Xhigh_cselb1 cselb1 vss vdd vss sg13g2_inv_1
Xhigh_cselb2 cselb2 vss vdd vss sg13g2_inv_1
Xhigh_cselb3 cselb3 vss vdd vss sg13g2_inv_1
Xhigh_cselb4 cselb4 vss vdd vss sg13g2_inv_1
Xhigh_cselb5 cselb5 vss vdd vss sg13g2_inv_1
Xhigh_cselb6 cselb6 vss vdd vss sg13g2_inv_1
Xhigh_cselb7 cselb7 vss vdd vss sg13g2_inv_1

* fuse 63's blow is off, so its current shows over the whole pulse
Xarr ncom wlr_in0 wlr_in1 wlr_in2 wlr_in3 wlr_in4 wlr_in5 wlr_in6 wlr_in7
+ wlp_in0 wlp_in1 wlp_in2 wlp_in3 wlp_in4 wlp_in5 wlp_in6 wlp_in7
+ colp_in0 colp_in1 colp_in2 colp_in3 colp_in4 colp_in5 colp_in6 colp_in7
+ csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 cselb0 cselb1 cselb2 cselb3 cselb4 cselb5 cselb6 cselb7
+ vmax vqps vdd vss array64 rb63=0

* read current sink on ncom, from a bench rail
Vbench vbench 0 1.2
Isink_ref vbench nsink 20u
XMsink_d nsink nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsink ncom nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Cncom ncom 0 0.5p

* times for the control block
Vpar_wlp par_wlp 0 {t_wlp}
Vpar_wlp_off par_wlp_off 0 {t_wlp_off}
Vpar_colp_off par_colp_off 0 {t_colp_off}
Vpar_stop par_stop 0 {t_stop}

.option method=gear reltol=1e-4 rshunt=1e12

.control
save v(par_wlp) v(par_wlp_off) v(par_colp_off) v(par_stop)
op
let value = v(par_wlp)
set t_wlp = "$&value"
let value = v(par_wlp_off)
set t_wlp_off = "$&value"
let value = v(par_colp_off)
set t_colp_off = "$&value"
let value = v(par_stop)
set t_stop = "$&value"
destroy all

* fuse currents
let k = 0
while k < 64
  save i(v.xarr.xcell{$&k}.xfuse.xblow.vprobe)
  let k = k + 1
end
save v(vdd) v(vss) v(vqps) v(vmax) v(ncom)
let k = 0
while k < 8
  save v(xarr.wlp{$&k}) v(xarr.colp_h{$&k})
  let k = k + 1
end

* terminals of the thin-oxide devices: eight columns, then eight row drivers
let block = 0
while block < 16
  if block < 8
    let c = block
    set b = xarr.xcol{$&c}
    set drains = ( {$b}.xshift.inb {$b}.xshift.inb {$b}.nor_mid {$b}.hold {$b}.hold {$b}.hold ncom {$b}.mid {$b}.mid )
    set gates = ( colp_in{$&c} colp_in{$&c} csel{$&c} colp_in{$&c} csel{$&c} colp_in{$&c} csel{$&c} csel{$&c} cselb{$&c} )
    set sources = ( vdd vss vdd {$b}.nor_mid vss vss {$b}.mid {$b}.rd vss )
    set bodies = ( vdd vss vdd vdd vss vss vss vss vss )
    set names = ( xshift.xpi xshift.xni xpn1 xpn2 xnn1 xnn2 xsa xsb xsg )
    let devices = 9
  else
    let r = block - 8
    set b = xarr.xrow{$&r}
    set drains = ( {$b}.xshift.inb {$b}.xshift.inb {$b}.wlrb {$b}.wlrb xarr.wlr{$&r} xarr.wlr{$&r} )
    set gates = ( wlp_in{$&r} wlp_in{$&r} wlr_in{$&r} wlr_in{$&r} {$b}.wlrb {$b}.wlrb )
    set sources = ( vdd vss vdd vss vdd vss )
    set bodies = ( vdd vss vdd vss vdd vss )
    set names = ( xshift.xpi xshift.xni xpr1 xnr1 xpr2 xnr2 )
    let devices = 6
  end
  let k = 1
  while k le devices
    save v($drains[$&k]) v($gates[$&k]) v($sources[$&k]) v($bodies[$&k])
    let k = k + 1
  end
  let block = block + 1
end

tran 1n $t_stop 0 50n

* program current of fuse 63, blow off
let t_wlp = $t_wlp
let t_wlp_off = $t_wlp_off
let t_colp_off = $t_colp_off
let i_sel = 0
let i_sel = i(v.xarr.xcell63.xfuse.xblow.vprobe)
let middle = 0
let middle = (time ge t_wlp + 0.5u) * (time le t_wlp_off - 0.5u)
if vecmax(middle) < 0.5
  echo "program: no samples in the pulse"
  quit 1
end
if length(i_sel) < length(time)
  echo "program: no current for fuse 63"
  quit 1
end
let i_prog_ma = 1e3 * vecmin(i_sel * middle + 1 * (1 - middle))
let steps = length(time) - 1
let dt = time[1,steps] - time[0,steps-1]
let i_left = i_sel[0,steps-1]
let i_right = i_sel[1,steps]
let t_above_8ma_us = 1e6 * mean(dt * (i_left ge 8m) * (i_right ge 8m)) * steps
let t_above_10ma_us = 1e6 * mean(dt * (i_left ge 10m) * (i_right ge 10m)) * steps

* disturb: every other fuse in the pulse, every fuse in the ramps
let pulse = -1
let pulse = time le t_colp_off + 0.2u
if vecmin(pulse) < 0
  echo "program: no pulse window"
  quit 1
end
let disturb = -1
let k = 0
while k < 64
  let worst = -1
  if k = 63
    let worst = vecmax(abs(i(v.xarr.xcell{$&k}.xfuse.xblow.vprobe)) * (1 - pulse))
  else
    let worst = vecmax(abs(i(v.xarr.xcell{$&k}.xfuse.xblow.vprobe)))
  end
  if worst < 0
    echo "program: no current for fuse $&k"
    quit 1
  end
  if worst > disturb
    let disturb = worst
  end
  let k = k + 1
end
let disturb_ua = disturb * 1e6

* hold-off with vdd missing: every wlp low and every Pc gate at vqps or above
let missing = -1
let missing = v(vdd) lt 0.2
if vecmax(missing) < 0.5
  echo "program: no samples with vdd at 0 V"
  quit 1
end
let hold_wlp = -1
let hold_pc = -10
let k = 0
while k < 8
  let wlp_high = -1
  let wlp_high = vecmax(v(xarr.wlp{$&k}) * missing)
  let pc_open = -10
  let pc_open = vecmax((v(vqps) - v(xarr.colp_h{$&k})) * missing - 10 * (1 - missing))
  if wlp_high < -0.5 or pc_open < -9
    echo "program: no wlp or Pc gate for line $&k"
    quit 1
  end
  if wlp_high > hold_wlp
    let hold_wlp = wlp_high
  end
  if pc_open > hold_pc
    let hold_pc = pc_open
  end
  let k = k + 1
end
let hold_wlp_mv = hold_wlp * 1e3
let hold_pc_v = hold_pc

* thin-oxide stress: largest voltage between two terminals of one device, whole run
let stress = -1
set stress_device = none
let block = 0
while block < 16
  if block < 8
    let c = block
    set b = xarr.xcol{$&c}
    set drains = ( {$b}.xshift.inb {$b}.xshift.inb {$b}.nor_mid {$b}.hold {$b}.hold {$b}.hold ncom {$b}.mid {$b}.mid )
    set gates = ( colp_in{$&c} colp_in{$&c} csel{$&c} colp_in{$&c} csel{$&c} colp_in{$&c} csel{$&c} csel{$&c} cselb{$&c} )
    set sources = ( vdd vss vdd {$b}.nor_mid vss vss {$b}.mid {$b}.rd vss )
    set bodies = ( vdd vss vdd vdd vss vss vss vss vss )
    set names = ( xshift.xpi xshift.xni xpn1 xpn2 xnn1 xnn2 xsa xsb xsg )
    let devices = 9
  else
    let r = block - 8
    set b = xarr.xrow{$&r}
    set drains = ( {$b}.xshift.inb {$b}.xshift.inb {$b}.wlrb {$b}.wlrb xarr.wlr{$&r} xarr.wlr{$&r} )
    set gates = ( wlp_in{$&r} wlp_in{$&r} wlr_in{$&r} wlr_in{$&r} {$b}.wlrb {$b}.wlrb )
    set sources = ( vdd vss vdd vss vdd vss )
    set bodies = ( vdd vss vdd vss vdd vss )
    set names = ( xshift.xpi xshift.xni xpr1 xnr1 xpr2 xnr2 )
    let devices = 6
  end
  let k = 1
  while k le devices
    set d = $drains[$&k]
    set g = $gates[$&k]
    set s = $sources[$&k]
    set bd = $bodies[$&k]
    let across = vector(6) - 1
    let across[0] = vecmax(abs(v($d) - v($g)))
    let across[1] = vecmax(abs(v($d) - v($s)))
    let across[2] = vecmax(abs(v($d) - v($bd)))
    let across[3] = vecmax(abs(v($g) - v($s)))
    let across[4] = vecmax(abs(v($g) - v($bd)))
    let across[5] = vecmax(abs(v($s) - v($bd)))
    if vecmin(across) < 0
      echo "program: terminals of {$b}.$names[$&k] missing"
      quit 1
    end
    if vecmax(across) > stress
      let stress = vecmax(across)
      set stress_device = {$b}.$names[$&k]
    end
    let k = k + 1
  end
  let block = block + 1
end
if stress < 0
  echo "program: no thin-oxide device checked"
  quit 1
end
let stress_v = stress

echo "i_prog_ma = $&i_prog_ma"
echo "t_above_8ma_us = $&t_above_8ma_us"
echo "t_above_10ma_us = $&t_above_10ma_us"
echo "disturb_ua = $&disturb_ua"
echo "stress_v = $&stress_v"
echo "* worst thin-oxide device: $stress_device"
echo "hold_wlp_mv = $&hold_wlp_mv"
echo "hold_pc_v = $&hold_pc_v"
rusage all
.endc
.end

etfuse64 program: pulses on fuses 63 and 0, a read with vqps present, supply ramps, and a DC sweep of both supplies
.include $ROOT/spice/efuse.spice
.include $ROOT/spice/fusecell.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/rowdriver.spice
.include $ROOT/spice/wellswitch.spice
.include $ROOT/spice/array64.spice

* fuse 63 has the most wire on its program path and gets a 200 ohm link, the plan's largest
* intact value; fuse 0 has the least and gets 50 ohm, the smallest. Both blows are off, so the
* current shows over the whole pulse. Each pulse runs at the end of ibias's range that is worse
* for it: fuse 63's at the bottom, for the least current, and fuse 0's at the top, for the most.
* With fuse 0's blow on at 11 uA the transient stopped at the blow at sf_cold and at ff, 1.32 V,
* -40 C, so the stress in a pulse whose link blows is taken from the verify deck.
.param rs63=0 rs0=0 ibias_low=9u ibias_high=11u
.param t_edge=0.2n t_cycle=100n t_pulse=5u t_ramp=2u
.param t_vqps_first=0.1u t_colp_a={t_vqps_first+t_ramp+0.5u} t_wlp_a={t_colp_a+t_cycle} t_wlp_a_off={t_wlp_a+t_pulse} t_colp_a_off={t_wlp_a_off+t_cycle}
.param t_colp_b={t_colp_a_off+0.5u} t_wlp_b={t_colp_b+t_cycle} t_wlp_b_off={t_wlp_b+t_pulse}
+ t_colp_b_off={t_wlp_b_off}
.param t_read={t_colp_b_off+0.5u} t_read_off={t_read+1u}
.param t_vqps_down={t_read_off+0.5u} t_vqps_up={t_vqps_down+t_ramp+0.5u}
.param t_vdd_down={t_vqps_up+t_ramp+0.5u}
.param t_vqps_off={t_vdd_down+t_ramp+0.5u} t_vqps_on={t_vqps_off+t_ramp+0.5u}
.param t_vdd_up={t_vqps_on+t_ramp+0.5u} t_stop={t_vdd_up+t_ramp+0.5u}

* supplies, vqps through its pad and bond wire
* vqps comes up first with vdd present, so that every operating point starts from vqps at
* 0 V: from vqps at 3.3 V the operating point failed at the cold corners. While vdd is at
* 0 V, vqps goes down and up once more: the level shifters' inputs mean nothing then, and the
* array must hold itself off from vqps alone. In the DC sweep, sweep from 0 to 1 takes vqps
* up with vdd present, and from 1 to 2 takes vdd down with vqps present.
Vsweep sweep 0 0
Vdd_t vdd_t 0 PWL(0 {vdd} {t_vdd_down} {vdd} {t_vdd_down+t_ramp} 0 {t_vdd_up} 0 {t_vdd_up+t_ramp} {vdd})
Bvdd vdd 0 V = v(vdd_t) - {vdd} * max(v(sweep) - 1, 0)
Vqps_t vqps_t 0 PWL(0 0 {t_vqps_first} 0 {t_vqps_first+t_ramp} {vqps} {t_vqps_down} {vqps} {t_vqps_down+t_ramp} 0
+ {t_vqps_up} 0 {t_vqps_up+t_ramp} {vqps} {t_vqps_off} {vqps} {t_vqps_off+t_ramp} 0 {t_vqps_on} 0
+ {t_vqps_on+t_ramp} {vqps})
Bqps vqps_pin 0 V = v(vqps_t) + {vqps} * min(v(sweep), 1)
Rqps vqps_pin vqps 0.5
* the pad and its ESD clamp; without it the transient stopped at sf_cold as column 0 turned on
Cqps vqps 0 1p
Vss vss 0 0
Xwell vdd vqps vmax wellswitch

* bias at its pin condition: a unit's gate voltage at ibias, from a bench sink that holds
* pbias at vss while vdd is missing
Vbench vbench 0 1.2
XMpb pbias pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
Ipb_ref vbench pb_sink PWL(0 {ibias_low} {t_colp_a_off+0.25u} {ibias_low} {t_colp_a_off+0.26u} {ibias_high})
XMpb_d pb_sink pb_sink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMpb_s pbias pb_sink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* column 7 then row 7, one cycle apart, then column 0 and row 0, then a read of fuse 63,
* all through kit cells on vdd
* Pulse A ends in the controller's order, wlp a cycle before col_prog. Pulse B ends as a low
* on prog_en ends it at the pins, wlp and col_prog together through the controller's output
* gates.
Vcolp7_s colp7_s 0 PWL(0 0 {t_colp_a} 0 {t_colp_a+t_edge} {vdd} {t_colp_a_off} {vdd} {t_colp_a_off+t_edge} 0)
Vwlp7_s wlp7_s 0 PWL(0 0 {t_wlp_a} 0 {t_wlp_a+t_edge} {vdd} {t_wlp_a_off} {vdd} {t_wlp_a_off+t_edge} 0)
Vcolp0_s colp0_s 0 PWL(0 0 {t_colp_b} 0 {t_colp_b+t_edge} {vdd} {t_colp_b_off} {vdd} {t_colp_b_off+t_edge} 0)
Vwlp0_s wlp0_s 0 PWL(0 0 {t_wlp_b} 0 {t_wlp_b+t_edge} {vdd} {t_wlp_b_off} {vdd} {t_wlp_b_off+t_edge} 0)
Vread_s read_s 0 PWL(0 0 {t_read} 0 {t_read+t_edge} {vdd} {t_read_off} {vdd} {t_read_off+t_edge} 0)
Xbuf_colp7 colp_in7 colp7_s vdd vss sg13g2_buf_1
Xbuf_wlp7 wlp_in7 wlp7_s vdd vss sg13g2_buf_1
Xbuf_colp0 colp_in0 colp0_s vdd vss sg13g2_buf_1
Xbuf_wlp0 wlp_in0 wlp0_s vdd vss sg13g2_buf_1
Xbuf_wlr7 wlr_in7 read_s vdd vss sg13g2_buf_1
Xbuf_csel7 csel7 read_s vdd vss sg13g2_buf_1
Xbuf_cselb7 cselb7 read_s vdd vss sg13g2_inv_1

* every other input low, the rest of the mux deselected
Xlow_colp1 colp_in1 vss vdd vss sg13g2_buf_1
Xlow_colp2 colp_in2 vss vdd vss sg13g2_buf_1
Xlow_colp3 colp_in3 vss vdd vss sg13g2_buf_1
Xlow_colp4 colp_in4 vss vdd vss sg13g2_buf_1
Xlow_colp5 colp_in5 vss vdd vss sg13g2_buf_1
Xlow_colp6 colp_in6 vss vdd vss sg13g2_buf_1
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
Xlow_csel0 csel0 vss vdd vss sg13g2_buf_1
Xlow_csel1 csel1 vss vdd vss sg13g2_buf_1
Xlow_csel2 csel2 vss vdd vss sg13g2_buf_1
Xlow_csel3 csel3 vss vdd vss sg13g2_buf_1
Xlow_csel4 csel4 vss vdd vss sg13g2_buf_1
Xlow_csel5 csel5 vss vdd vss sg13g2_buf_1
Xlow_csel6 csel6 vss vdd vss sg13g2_buf_1
Xhigh_cselb0 cselb0 vss vdd vss sg13g2_inv_1
Xhigh_cselb1 cselb1 vss vdd vss sg13g2_inv_1
Xhigh_cselb2 cselb2 vss vdd vss sg13g2_inv_1
Xhigh_cselb3 cselb3 vss vdd vss sg13g2_inv_1
Xhigh_cselb4 cselb4 vss vdd vss sg13g2_inv_1
Xhigh_cselb5 cselb5 vss vdd vss sg13g2_inv_1
Xhigh_cselb6 cselb6 vss vdd vss sg13g2_inv_1

Xarr ncom wlr_in0 wlr_in1 wlr_in2 wlr_in3 wlr_in4 wlr_in5 wlr_in6 wlr_in7
+ wlp_in0 wlp_in1 wlp_in2 wlp_in3 wlp_in4 wlp_in5 wlp_in6 wlp_in7
+ colp_in0 colp_in1 colp_in2 colp_in3 colp_in4 colp_in5 colp_in6 colp_in7
+ csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 cselb0 cselb1 cselb2 cselb3 cselb4 cselb5 cselb6 cselb7
+ pbias vmax vqps vdd vss array64 rb63=0 rb0=0 rs63={rs63} rs0={rs0}

* the link's neck alone, to set the two links at this corner
Ineck 0 neck 1m
Xneck neck 0 efuse

* read current sink on ncom, from a bench rail
Isink_ref vbench nsink 20u
XMsink_d nsink nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsink ncom nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Cncom ncom 0 0.5p

* times and levels for the control block
Vpar_colp_a par_colp_a 0 {t_colp_a}
Vpar_colp_a_off par_colp_a_off 0 {t_colp_a_off}
Vpar_wlp_a par_wlp_a 0 {t_wlp_a}
Vpar_wlp_a_off par_wlp_a_off 0 {t_wlp_a_off}
Vpar_colp_b par_colp_b 0 {t_colp_b}
Vpar_colp_b_off par_colp_b_off 0 {t_colp_b_off}
Vpar_read par_read 0 {t_read}
Vpar_read_off par_read_off 0 {t_read_off}
Vpar_stop par_stop 0 {t_stop}
Vpar_vdd par_vdd 0 {vdd}
Vpar_vqps par_vqps 0 {vqps}

.option method=gear reltol=1e-4 rshunt=1e10

.control
* links at 200 and 50 ohm: the neck's own value at this corner, moved by r_shift
op
let neck = v(neck) / 1m
let shift_far = 200 - neck
let shift_near = 50 - neck
echo "neck_ohm = $&neck"
alterparam rs63 = $&shift_far
alterparam rs0 = $&shift_near
reset

op
let value = v(par_colp_a)
set t_colp_a = "$&value"
let value = v(par_colp_a_off)
set t_colp_a_off = "$&value"
let value = v(par_wlp_a)
set t_wlp_a = "$&value"
let value = v(par_wlp_a_off)
set t_wlp_a_off = "$&value"
let value = v(par_colp_b)
set t_colp_b = "$&value"
let value = v(par_colp_b_off)
set t_colp_b_off = "$&value"
let value = v(par_read)
set t_read = "$&value"
let value = v(par_read_off)
set t_read_off = "$&value"
let value = v(par_stop)
set t_stop = "$&value"
let value = v(par_vdd)
set t_vdd = "$&value"
let value = v(par_vqps)
set t_vqps = "$&value"
destroy all

* only the vectors that the figures read
save v(sweep) v(vdd) v(vqps) v(vmax) v(vss) v(ncom) v(pbias)
save xarr.trunkl_sw xarr.trunkr_sw xarr.idle xarr.any
let k = 0
while k < 8
  save colp_in{$&k} wlp_in{$&k} wlr_in{$&k} csel{$&k} cselb{$&k}
  save xarr.wlp{$&k} xarr.wlr{$&k} xarr.bl{$&k} xarr.pc{$&k}
  set b = xarr.xcol{$&k}
  save {$b}.pg {$b}.sel {$b}.selb {$b}.absent {$b}.hold {$b}.x {$b}.rd {$b}.mid {$b}.nor_mid
  save {$b}.colpn {$b}.ru {$b}.nr
  save {$b}.xshift.ina {$b}.xshift.inb {$b}.xshift.inb0 {$b}.xshift.dni {$b}.xshift.dnj
  save {$b}.xshift.m1 {$b}.xshift.m2
  set b = xarr.xrow{$&k}
  save {$b}.on {$b}.onb {$b}.absent {$b}.wlrb {$b}.wlrd
  save {$b}.xshift.ina {$b}.xshift.inb {$b}.xshift.inb0 {$b}.xshift.dni {$b}.xshift.dnj
  save {$b}.xshift.m1 {$b}.xshift.m2
  let c = 0
  while c < 8
    let idx = 8 * k + c
    save i(v.xarr.xcell{$&idx}.xfuse.xblow.vprobe) xarr.xcell{$&idx}.f
    save xarr.wlp{$&k}_{$&c} xarr.wlr{$&k}_{$&c} xarr.cr{$&k}_{$&c} xarr.cp{$&k}_{$&c}
    let c = c + 1
  end
  let k = k + 1
end

* DC sweep, the limit of slow ramps: vqps up with vdd present, then vdd down with vqps
* present, every input low
dc Vsweep 0 2 0.01
set plot_dc = $curplot
let last = length(v(sweep)) - 1
if v(sweep)[last] lt 1.999
  echo "program: the DC sweep stopped short"
  quit 1
end

tran 1n $t_stop 0 50n
set plot_tran = $curplot
let last = length(time) - 1
if time[last] lt $t_stop - 1n
  echo "program: the transient stopped before its end"
  quit 1
end
set sweep_plots = ( $plot_dc $plot_tran )

* per plot: disturb through every fuse, and the stress figures
set disturb_all = -1
set hv_all = -1
set hv_device = none
set hv_where = none
set thin_all = -1
set thin_device = none
set plot_index = 0
foreach p $sweep_plots
  setplot $p
  if $plot_index = 1
    let window_a = (time ge $t_colp_a - 0.1u) * (time le $t_colp_a_off + 0.2u)
    let window_b = (time ge $t_colp_b - 0.1u) * (time le $t_colp_b_off + 0.2u)
  else
    let window_a = 0 * v(vdd)
    let window_b = 0 * v(vdd)
  end

  * disturb: every fuse but the one in its own pulse, in the pulses, the read, the ramps and
  * the sweeps
  let disturb = -1
  let k = 0
  while k < 64
    let current = abs(i(v.xarr.xcell{$&k}.xfuse.xblow.vprobe))
    if k = 63
      let current = current * (1 - window_a)
    end
    if k = 0
      let current = current * (1 - window_b)
    end
    if vecmax(current) > disturb
      let disturb = vecmax(current)
      set disturb_fuse = "$&k"
    end
    let k = k + 1
  end
  if disturb > $disturb_all
    set disturb_all = "$&disturb"
    set disturb_where = "fuse $disturb_fuse in $p"
  end

  * 3.3 V devices: largest gate-source and gate-drain voltage, each from its own terminals
  let hv = -1
  let r = 0
  while r < 8
    let c = 0
    while c < 8
      let idx = 8 * r + c
      let gate_mp = v(xarr.wlp{$&r}_{$&c})
      let gate_mr = v(xarr.wlr{$&r}_{$&c})
      let drain = v(xarr.xcell{$&idx}.f)
      let source_mp = v(xarr.cp{$&r}_{$&c})
      let source_mr = v(xarr.cr{$&r}_{$&c})
      let worst = vecmax(abs(gate_mp - source_mp))
      let other = vecmax(abs(gate_mp - drain))
      if other > worst
        let worst = other
      end
      if worst > hv
        let hv = worst
        set hv_name = xarr.xcell{$&idx}.xmp
      end
      let worst = vecmax(abs(gate_mr - source_mr))
      let other = vecmax(abs(gate_mr - drain))
      if other > worst
        let worst = other
      end
      if worst > hv
        let hv = worst
        set hv_name = xarr.xcell{$&idx}.xmr
      end
      let c = c + 1
    end
    let r = r + 1
  end
  let block = 0
  while block < 17
    if block < 8
      let c = block
      set b = xarr.xcol{$&c}
      set q = xarr.pc{$&c}
      set gates = ( {$b}.absent {$b}.pg {$b}.pg {$b}.sel colp_in{$&c} {$b}.hold vdd {$b}.xshift.ina {$b}.xshift.inb vdd vdd {$b}.sel {$b}.selb vss vdd {$b}.absent )
      set drains = ( xarr.bl{$&c} {$b}.pg xarr.bl{$&c} {$b}.pg {$b}.pg xarr.bl{$&c} xarr.bl{$&c} {$b}.xshift.m1 {$b}.xshift.m2 {$b}.selb {$b}.sel {$b}.selb {$b}.sel {$b}.absent {$b}.absent {$b}.sel )
      set sources = ( vss $q $q $q {$b}.x vss {$b}.rd vss vss {$b}.xshift.m1 {$b}.xshift.m2 $q $q $q vss vss )
      set names = ( xnm xpd xpc xpu xmc xnh xmi xshift.xn1 xshift.xn2 xshift.xc1 xshift.xc2 xshift.xp1 xshift.xp2 xshift.xpd xshift.xnd xshift.xnf )
      let devices = 16
      set pmos_gates = ( {$b}.pg {$b}.pg {$b}.sel {$b}.sel {$b}.selb vss )
      set pmos_names = ( xpd xpc xpu xshift.xp1 xshift.xp2 xshift.xpd )
      let pmos = 6
    end
    if block ge 8 and block < 16
      let r = block - 8
      set b = xarr.xrow{$&r}
      set gates = ( {$b}.onb {$b}.onb {$b}.xshift.ina {$b}.xshift.inb vdd vdd {$b}.on {$b}.onb vss vdd {$b}.absent )
      set drains = ( xarr.wlp{$&r} xarr.wlp{$&r} {$b}.xshift.m1 {$b}.xshift.m2 {$b}.onb {$b}.on {$b}.onb {$b}.on {$b}.absent {$b}.absent {$b}.on )
      set sources = ( vqps vss vss vss {$b}.xshift.m1 {$b}.xshift.m2 vqps vqps vqps vss vss )
      set names = ( xpo xno xshift.xn1 xshift.xn2 xshift.xc1 xshift.xc2 xshift.xp1 xshift.xp2 xshift.xpd xshift.xnd xshift.xnf )
      let devices = 11
      set pmos_gates = ( {$b}.onb {$b}.on {$b}.onb vss )
      set pmos_names = ( xpo xshift.xp1 xshift.xp2 xshift.xpd )
      let pmos = 4
    end
    if block = 16
      set b = xwell
      set gates = ( vqps vdd )
      set drains = ( vmax vmax )
      set sources = ( vdd vqps )
      set names = ( xpdd xpqp )
      let devices = 2
      set pmos_gates = ( vqps vdd )
      set pmos_names = ( xpdd xpqp )
      let pmos = 2
    end
    let k = 1
    while k le devices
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

    * each hv PMOS's gate against its well
    let k = 1
    while k le pmos
      set g = $pmos_gates[$&k]
      let worst = vecmax(abs(v($g) - v(vmax)))
      if worst > hv
        let hv = worst
        set hv_name = {$b}.$pmos_names[$&k]
      end
      let k = k + 1
    end
    let block = block + 1
  end
  if hv > $hv_all
    set hv_all = "$&hv"
    set hv_device = $hv_name
    set hv_where = $p
  end

  * thin-oxide devices: largest voltage between two terminals, columns, row drivers, then
  * the program return's footers
  let thin = -1
  let block = 0
  while block < 17
    if block < 8
      let c = block
      set b = xarr.xcol{$&c}
      set drains = ( {$b}.xshift.inb0 {$b}.xshift.inb0 {$b}.xshift.inb {$b}.xshift.inb {$b}.xshift.dni {$b}.xshift.ina {$b}.xshift.ina {$b}.xshift.dnj {$b}.xshift.m1 {$b}.xshift.m2 {$b}.nor_mid {$b}.hold {$b}.hold {$b}.hold ncom {$b}.mid {$b}.mid {$b}.colpn {$b}.colpn {$b}.ru {$b}.nr {$b}.nr {$b}.nr {$b}.x vss vss vss )
      set gates = ( colp_in{$&c} colp_in{$&c} colp_in{$&c} vdd colp_in{$&c} {$b}.xshift.inb0 vdd {$b}.xshift.inb0 {$b}.xshift.ina {$b}.xshift.inb csel{$&c} colp_in{$&c} csel{$&c} colp_in{$&c} csel{$&c} csel{$&c} cselb{$&c} colp_in{$&c} colp_in{$&c} pbias {$b}.colpn {$b}.nr {$b}.colpn {$b}.nr {$b}.colpn {$b}.xshift.dni {$b}.xshift.dnj )
      set sources = ( vdd vss vdd {$b}.xshift.dni vss vdd {$b}.xshift.dnj vss vdd vdd vdd {$b}.nor_mid vss vss {$b}.mid {$b}.rd vss vdd vss vdd {$b}.ru vss vss vss vss vss vss )
      set bodies = ( vdd vss vdd vss vss vdd vss vss vdd vdd vdd vdd vss vss vss vss vss vdd vss vdd vdd vss vss vss vss vss vss )
      set names = ( xshift.xpb xshift.xnb xshift.xpi xshift.xnli xshift.xnsi xshift.xpj xshift.xnlj xshift.xnsj xshift.xq1 xshift.xq2 xpn1 xpn2 xnn1 xnn2 xsa xsb xsg xip xin xru xrs xrd xrk xrm xcd xshift.xcdi xshift.xcdj )
      let devices = 27
    end
    if block ge 8 and block < 16
      let r = block - 8
      set b = xarr.xrow{$&r}
      set drains = ( {$b}.xshift.inb0 {$b}.xshift.inb0 {$b}.xshift.inb {$b}.xshift.inb {$b}.xshift.dni {$b}.xshift.ina {$b}.xshift.ina {$b}.xshift.dnj {$b}.xshift.m1 {$b}.xshift.m2 {$b}.wlrb {$b}.wlrb {$b}.wlrd {$b}.wlrd vss vss )
      set gates = ( wlp_in{$&r} wlp_in{$&r} wlp_in{$&r} vdd wlp_in{$&r} {$b}.xshift.inb0 vdd {$b}.xshift.inb0 {$b}.xshift.ina {$b}.xshift.inb wlr_in{$&r} wlr_in{$&r} {$b}.wlrb {$b}.wlrb {$b}.xshift.dni {$b}.xshift.dnj )
      set sources = ( vdd vss vdd {$b}.xshift.dni vss vdd {$b}.xshift.dnj vss vdd vdd vdd vss vdd vss vss vss )
      set bodies = ( vdd vss vdd vss vss vdd vss vss vdd vdd vdd vss vdd vss vss vss )
      set names = ( xshift.xpb xshift.xnb xshift.xpi xshift.xnli xshift.xnsi xshift.xpj xshift.xnlj xshift.xnsj xshift.xq1 xshift.xq2 xpr1 xnr1 xpr2 xnr2 xshift.xcdi xshift.xcdj )
      let devices = 16
    end
    if block = 16
      set b = xarr
      set drains = ( xarr.trunkl_sw xarr.trunkr_sw xarr.trunkl_sw xarr.trunkr_sw xarr.idle xarr.any xarr.any xarr.idle xarr.idle xarr.idle xarr.idle xarr.idle xarr.idle xarr.idle xarr.idle )
      set gates = ( xarr.any xarr.any xarr.any xarr.any vss xarr.idle xarr.idle colp_in0 colp_in1 colp_in2 colp_in3 colp_in4 colp_in5 colp_in6 colp_in7 )
      set sources = ( vss vss vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss )
      set bodies = ( vss vss vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss )
      set names = ( xfl xfr xul xur xfpull xfip xfin xfn0 xfn1 xfn2 xfn3 xfn4 xfn5 xfn6 xfn7 )
      let devices = 15
    end
    let k = 1
    while k le devices
      set d = $drains[$&k]
      set g = $gates[$&k]
      set s = $sources[$&k]
      set bd = $bodies[$&k]
      let across = vector(6)
      let across[0] = vecmax(abs(v($d) - v($g)))
      let across[1] = vecmax(abs(v($d) - v($s)))
      let across[2] = vecmax(abs(v($d) - v($bd)))
      let across[3] = vecmax(abs(v($g) - v($s)))
      let across[4] = vecmax(abs(v($g) - v($bd)))
      let across[5] = vecmax(abs(v($s) - v($bd)))
      let across = vecmax(across)
      if across > thin
        let thin = across
        set thin_name = {$b}.$names[$&k]
      end
      let k = k + 1
    end
    let block = block + 1
  end
  if thin > $thin_all
    set thin_all = "$&thin"
    set thin_device = $thin_name
    set thin_where = $p
  end
  let next_index = $plot_index + 1
  set plot_index = "$&next_index"
end


* program currents of the two pulses
setplot $plot_tran
let i_far = abs(i(v.xarr.xcell63.xfuse.xblow.vprobe))
let i_near = abs(i(v.xarr.xcell0.xfuse.xblow.vprobe))
let middle = (time ge $t_wlp_a + 0.5u) * (time le $t_wlp_a_off - 0.5u)
if vecmax(middle) < 0.5
  echo "program: no samples in the pulse"
  quit 1
end
let i_prog_ma = 1e3 * vecmin(i_far * middle + 1 * (1 - middle))
let steps = length(time) - 1
let dt = time[1,steps] - time[0,steps-1]
let far_left = i_far[0,steps-1]
let far_right = i_far[1,steps]
let t_above_8ma_us = 1e6 * mean(dt * (far_left ge 8m) * (far_right ge 8m)) * steps
let t_above_10ma_us = 1e6 * mean(dt * (far_left ge 10m) * (far_right ge 10m)) * steps
let window_b = (time ge $t_colp_b - 0.1u) * (time le $t_colp_b_off + 0.2u)
let window_a = (time ge $t_colp_a - 0.1u) * (time le $t_colp_a_off + 0.2u)
let worst = abs(i(v.xarr.xcell{$disturb_fuse}.xfuse.xblow.vprobe))
if $disturb_fuse = 63
  let worst = worst * (1 - window_a)
end
if $disturb_fuse = 0
  let worst = worst * (1 - window_b)
end
meas tran t_disturb max_at worst
let peak_ma = 1e3 * vecmax(i_near * window_b)
let near_in_window = i_near * window_b
meas tran t_peak_near max_at near_in_window
let far_in_window = i_far * window_a
meas tran t_peak_far max_at far_in_window
let peak_far = 1e3 * vecmax(i_far * window_a)
if peak_far > peak_ma
  let peak_ma = peak_far
end
let near_middle = (time ge $t_colp_b + 1.5u) * (time le $t_colp_b_off - 0.6u)
let i_near_ma = 1e3 * vecmax(i_near * near_middle)
let read_window = (time ge $t_read + 0.5u) * (time le $t_read_off)
let ncom_read_mv = 1e3 * vecmax(v(ncom) * read_window)

* hold-off with vdd missing: every wlp low and every Pc gate at vqps
let missing = v(vdd) lt 0.2
if vecmax(missing) < 0.5
  echo "program: no samples with vdd at 0 V"
  quit 1
end
let hold_wlp = -1
let hold_pc = -10
let k = 0
while k < 8
  let wlp_high = vecmax(v(xarr.wlp{$&k}) * missing)
  let pc_open = vecmax((v(xarr.pc{$&k}) - v(xarr.xcol{$&k}.pg)) * missing - 10 * (1 - missing))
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
let disturb_ua = $disturb_all * 1e6
let hv_stress_v = $hv_all
let stress_v = $thin_all

echo "i_prog_ma = $&i_prog_ma"
echo "t_above_8ma_us = $&t_above_8ma_us"
echo "t_above_10ma_us = $&t_above_10ma_us"
echo "i_near_ma = $&i_near_ma"
echo "peak_ma = $&peak_ma"
echo "* peaks at $&t_peak_near and $&t_peak_far"
echo "ncom_read_mv = $&ncom_read_mv"
echo "disturb_ua = $&disturb_ua"
echo "* largest disturb in $disturb_where; in tran1, fuse $disturb_fuse peaks at $&t_disturb"
echo "hv_stress_v = $&hv_stress_v"
echo "* 3.3 V device that sets it: $hv_device, in $hv_where"
echo "stress_v = $&stress_v"
echo "* worst thin-oxide device: $thin_device, in $thin_where"
echo "hold_wlp_mv = $&hold_wlp_mv"
echo "hold_pc_v = $&hold_pc_v"
rusage all
.endc
.end

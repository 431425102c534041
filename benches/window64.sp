etfuse64 program window: steady pulse current of fuse 63 at 200 ohm and fuse 0 at 50 ohm, with mismatch
.include $ROOT/spice/efuse.spice
.include $ROOT/spice/fusecell.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/rowdriver.spice
.include $ROOT/spice/wellswitch.spice
.include $ROOT/spice/array64.spice

* Each fuse with its own column, row driver, bias and lumped program path wires, both pulsed
* at once: fuse 63 at the bottom of ibias's range and fuse 0 at its top. Both blows are off.
* A short transient stands in for the operating point: with mismatch drawn, DC sweeps of vqps
* on the whole array with a column selected failed to converge at slow_hot, and the whole
* array took about 50 s a run in transient.
.param ibias_low=9u ibias_high=11u rs_far=0 rs_near=0
.param t_edge=0.2n t_ramp=0.3u t_colp=0.4u t_wlp=0.5u t_stop=2u

* supplies, vqps up from 0 V with vdd present
Vdd vdd 0 {vdd}
Vqps vqps 0 PWL(0 0 {t_ramp} {vqps})
Vss vss 0 0
Xwell vdd vqps vmax wellswitch

* column, then row, one cycle apart, through kit cells on vdd; the footers held on
Vcolp_s colp_s 0 PWL(0 0 {t_colp} 0 {t_colp+t_edge} {vdd})
Vwlp_s wlp_s 0 PWL(0 0 {t_wlp} 0 {t_wlp+t_edge} {vdd})
Xbuf_colp colp_in colp_s vdd vss sg13g2_buf_1
Xbuf_wlp wlp_in wlp_s vdd vss sg13g2_buf_1
Xlow_csel csel_low vss vdd vss sg13g2_buf_1
Xhigh_cselb cselb_high vss vdd vss sg13g2_inv_1
Xlow_wlr wlr_in vss vdd vss sg13g2_buf_1

* fuse 63, farthest from vqps
XMpb_f pbias_f pbias_f vdd vdd sg13_lv_pmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
Ipb_f vdd sink_f {ibias_low}
XMsd_f sink_f sink_f 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsk_f pbias_f sink_f 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Xcol_f bl_f ncom_f csel_low cselb_high colp_in pbias_f vmax pc_f vdd vss column
Xrow_f wlp_in wlr_in wlp_f wlr_f vmax vqps vdd vss rowdriver
Xcell_f cb_f wlp_f wlr_f vss cp_f fusecell r_blown=0 r_shift={rs_far}
Xwires_f vqps pc_f bl_f cb_f cp_f sw_f wires_far
XFl_f sw_f vdd vss vss sg13_lv_nmos w=300u l=0.13u ng=30 as=54p ad=51p ps=360u pd=340u
XFr_f sw_f vdd vss vss sg13_lv_nmos w=300u l=0.13u ng=30 as=54p ad=51p ps=360u pd=340u
Rncom_f ncom_f 0 1k

* fuse 0, nearest
XMpb_n pbias_n pbias_n vdd vdd sg13_lv_pmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
Ipb_n vdd sink_n {ibias_high}
XMsd_n sink_n sink_n 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsk_n pbias_n sink_n 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Xcol_n bl_n ncom_n csel_low cselb_high colp_in pbias_n vmax pc_n vdd vss column
Xrow_n wlp_in wlr_in wlp_n wlr_n vmax vqps vdd vss rowdriver
Xcell_n cb_n wlp_n wlr_n vss cp_n fusecell r_blown=0 r_shift={rs_near}
Xwires_n vqps pc_n bl_n cb_n cp_n sw_n wires_near
XFl_n sw_n vdd vss vss sg13_lv_nmos w=300u l=0.13u ng=30 as=54p ad=51p ps=360u pd=340u
XFr_n sw_n vdd vss vss sg13_lv_nmos w=300u l=0.13u ng=30 as=54p ad=51p ps=360u pd=340u
Rncom_n ncom_n 0 1k

* the link's neck alone, to set the two links at this corner
Ineck 0 neck 1m
Xneck neck 0 efuse
Vpar_stop par_stop 0 {t_stop}

.option method=gear reltol=1e-4 rshunt=1e10

.control
save v(neck) v(par_stop) i(v.xcell_f.xfuse.xblow.vprobe) i(v.xcell_n.xfuse.xblow.vprobe)

* links at 200 and 50 ohm: the neck's own value at this corner, moved by r_shift
op
let neck = v(neck) / 1m
let shift_far = 200 - neck
let shift_near = 50 - neck
set neck_ohm = "$&neck"
let value = v(par_stop)
set t_stop = "$&value"
alterparam rs_far = $&shift_far
alterparam rs_near = $&shift_near
reset
destroy all

tran 1n $t_stop 0 20n
let last = length(time) - 1
if time[last] lt $t_stop - 1n
  echo "window: the transient stopped before its end"
  quit 1
end

* the last 0.1 us, once wlp has risen and the currents have settled
let from = $t_stop - 0.1u
meas tran i_far avg i(v.xcell_f.xfuse.xblow.vprobe) from=$&from to=$t_stop
meas tran i_near avg i(v.xcell_n.xfuse.xblow.vprobe) from=$&from to=$t_stop
let i_far_ma = 1e3 * abs(i_far)
let i_near_ma = 1e3 * abs(i_near)

echo "neck_ohm = $neck_ohm"
echo "i_far_ma = $&i_far_ma"
echo "i_near_ma = $&i_near_ma"
rusage all
.endc
.end

etfuse64 margin: trip resistance of each margin mode against its target, vqps at 0 V and at 3.2 V
.include $ROOT/spice/efuse.spice
.include $ROOT/spice/fusecell.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/rowdriver.spice
.include $ROOT/spice/wellswitch.spice
.include $ROOT/spice/array64.spice
.include $ROOT/spice/refcal64.spice

* read path held in one state: a calibration leg, or fuse 63 (row 7, column 7) at rb63
.param cal=1 mode=0 vq={vqps} rb63=8k pb63=1 pblank=0 rblank=10Meg
.csparam vq_stop={vq}

Vdd vdd 0 {vdd}
Vqps vqps 0 {vq}
Xwell vdd vqps vmax wellswitch

* bias sink, 10 uA mirrored by NMOS from a bench rail
Ibref vdd nsink 10u
XMsd nsink nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsk ibias nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* bias on, margin mode through imode as the top's buffers give it
Vpd_an pd_an 0 0
Vpdb pdb 0 {vdd}
Vim0 imode0 0 {mode==1 ? vdd : 0}
Vim0b imode0b 0 {mode==1 ? 0 : vdd}
Vim1b imode1b 0 {mode==2 ? 0 : vdd}
Xbias ibias nref ncom vtail pbias pd_an pdb imode0 imode0b imode1b vdd 0 bias

* core with code 16, equaliser open, latch in reset
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0
Vc4 code4 0 {vdd}
Vcb0 codeb0 0 {vdd}
Vcb1 codeb1 0 {vdd}
Vcb2 codeb2 0 {vdd}
Vcb3 codeb3 0 {vdd}
Vcb4 codeb4 0 0
Vround round 0 0
Vroundb roundb 0 {vdd}
Vclkb clkb 0 {vdd}
Veq eq 0 0
Xcore ncom nref out diode vtail pbias code0 code1 code2 code3 code4 codeb0 codeb1 codeb2 codeb3 codeb4 round roundb clkb eq q qb vdd 0 core

* selects
Vs8 csel8 0 {cal*(mode==0)*vdd}
Vsb8 cselb8 0 {vdd-cal*(mode==0)*vdd}
Vs9 csel9 0 {cal*(mode==1)*vdd}
Vsb9 cselb9 0 {vdd-cal*(mode==1)*vdd}
Vs10 csel10 0 {cal*(mode==2)*vdd}
Vsb10 cselb10 0 {vdd-cal*(mode==2)*vdd}
Xrefcal ncom nref 0 csel8 cselb8 csel9 cselb9 csel10 cselb10 vmax vqps vdd 0 refcal64
Vs0 csel0 0 0
Vsb0 cselb0 0 {vdd}
Vs1 csel1 0 0
Vsb1 cselb1 0 {vdd}
Vs2 csel2 0 0
Vsb2 cselb2 0 {vdd}
Vs3 csel3 0 0
Vsb3 cselb3 0 {vdd}
Vs4 csel4 0 0
Vsb4 cselb4 0 {vdd}
Vs5 csel5 0 0
Vsb5 cselb5 0 {vdd}
Vs6 csel6 0 0
Vsb6 cselb6 0 {vdd}
Vs7 csel7 0 {(1-cal)*vdd}
Vsb7 cselb7 0 {cal*vdd}
Vwr0 wlr_in0 0 0
Vwr1 wlr_in1 0 0
Vwr2 wlr_in2 0 0
Vwr3 wlr_in3 0 0
Vwr4 wlr_in4 0 0
Vwr5 wlr_in5 0 0
Vwr6 wlr_in6 0 0
Vwr7 wlr_in7 0 {(1-cal)*vdd}
Vwp0 wlp_in0 0 0
Vcp0 colp_in0 0 0
Vwp1 wlp_in1 0 0
Vcp1 colp_in1 0 0
Vwp2 wlp_in2 0 0
Vcp2 colp_in2 0 0
Vwp3 wlp_in3 0 0
Vcp3 colp_in3 0 0
Vwp4 wlp_in4 0 0
Vcp4 colp_in4 0 0
Vwp5 wlp_in5 0 0
Vcp5 colp_in5 0 0
Vwp6 wlp_in6 0 0
Vcp6 colp_in6 0 0
Vwp7 wlp_in7 0 0
Vcp7 colp_in7 0 0

* the other 63 fuses intact (pblank 0) or open (pblank 1, 10 Mohm), which cuts their cells off bl
Xarray ncom wlr_in0 wlr_in1 wlr_in2 wlr_in3 wlr_in4 wlr_in5 wlr_in6 wlr_in7 wlp_in0 wlp_in1 wlp_in2
+ wlp_in3 wlp_in4 wlp_in5 wlp_in6 wlp_in7 colp_in0 colp_in1 colp_in2 colp_in3 colp_in4 colp_in5
+ colp_in6 colp_in7 csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 cselb0 cselb1 cselb2 cselb3
+ cselb4 cselb5 cselb6 cselb7 pbias vmax vqps vdd 0 array64 rb63={rb63} pb63={pb63} pb0={pblank}
+ pb1={pblank} pb2={pblank} pb3={pblank} pb4={pblank} pb5={pblank} pb6={pblank} pb7={pblank}
+ pb8={pblank} pb9={pblank} pb10={pblank} pb11={pblank} pb12={pblank} pb13={pblank} pb14={pblank}
+ pb15={pblank} pb16={pblank} pb17={pblank} pb18={pblank} pb19={pblank} pb20={pblank} pb21={pblank}
+ pb22={pblank} pb23={pblank} pb24={pblank} pb25={pblank} pb26={pblank} pb27={pblank} pb28={pblank}
+ pb29={pblank} pb30={pblank} pb31={pblank} pb32={pblank} pb33={pblank} pb34={pblank} pb35={pblank}
+ pb36={pblank} pb37={pblank} pb38={pblank} pb39={pblank} pb40={pblank} pb41={pblank} pb42={pblank}
+ pb43={pblank} pb44={pblank} pb45={pblank} pb46={pblank} pb47={pblank} pb48={pblank} pb49={pblank}
+ pb50={pblank} pb51={pblank} pb52={pblank} pb53={pblank} pb54={pblank} pb55={pblank} pb56={pblank}
+ pb57={pblank} pb58={pblank} pb59={pblank} pb60={pblank} pb61={pblank} pb62={pblank} rb0={rblank}
+ rb1={rblank} rb2={rblank} rb3={rblank} rb4={rblank} rb5={rblank} rb6={rblank} rb7={rblank}
+ rb8={rblank} rb9={rblank} rb10={rblank} rb11={rblank} rb12={rblank} rb13={rblank} rb14={rblank}
+ rb15={rblank} rb16={rblank} rb17={rblank} rb18={rblank} rb19={rblank} rb20={rblank} rb21={rblank}
+ rb22={rblank} rb23={rblank} rb24={rblank} rb25={rblank} rb26={rblank} rb27={rblank} rb28={rblank}
+ rb29={rblank} rb30={rblank} rb31={rblank} rb32={rblank} rb33={rblank} rb34={rblank} rb35={rblank}
+ rb36={rblank} rb37={rblank} rb38={rblank} rb39={rblank} rb40={rblank} rb41={rblank} rb42={rblank}
+ rb43={rblank} rb44={rblank} rb45={rblank} rb46={rblank} rb47={rblank} rb48={rblank} rb49={rblank}
+ rb50={rblank} rb51={rblank} rb52={rblank} rb53={rblank} rb54={rblank} rb55={rblank} rb56={rblank}
+ rb57={rblank} rb58={rblank} rb59={rblank} rb60={rblank} rb61={rblank} rb62={rblank}

* bench copies at this corner, without mismatch: Rcal as drawn and an intact link
Icopy 0 copy_top 20u
XRcopy1 copy_top copy_mid 0 rppd w=2.5u l=38.4u b=0 mm_ok=0
XRcopy2 copy_mid 0 0 rppd w=2.5u l=38.4u b=0 mm_ok=0
Ilink 0 link_top 1m
Xlink link_top 0 efuse

.option rshunt=1e10

.control
* An operating point with vqps present is the end of a DC sweep of vqps from 0 V, with vdd
* present: straight at vqps 3.3 V, Newton, gmin and source stepping all failed at sf_cold and
* the transient fallback stopped at node vmax; each step of the sweep starts from the one
* before it. The step is a plain 0.1 V, since $& gives a vector six digits and a step of
* vq_stop / 30 at 3.2 V (0.106667) ended the sweep one step short of its level. With vqps at
* 0 V the operating point is taken straight.
* ncom with the mode's leg selected, then with fuse 63 at 0.95 and 1.05 of the target; ncom is
* linear in the fuse's resistance, and calibration trims the comparator to the leg's level.
* Each analysis opens a plot of its own, so every value is kept in a variable at once.

* mode 1, vqps 0 V, with the bench copies
alterparam vq = 0
alterparam mode = 1
alterparam cal = 1
reset
op
let rcal = v(copy_top) / 20u
let link = v(link_top) / 1m
set rcal = "$&rcal"
set link = "$&link"
let rcal_kohm = rcal / 1k
echo "rcal_kohm = $&rcal_kohm"
let v_leg = v(ncom)
let ncom_mv = v(ncom) * 1e3
let nref_mv = v(nref) * 1e3
echo "high_ncom_mv_vqps0 = $&ncom_mv"
echo "high_nref_mv_vqps0 = $&nref_mv"
set ncom_high_vqps0 = "$&ncom_mv"
set nref_high_vqps0 = "$&nref_mv"
let demand_mv = ncom_mv - nref_mv
echo "high_trim_demand_mv_vqps0 = $&demand_mv"
let r_low = 0.95 * 2 * $rcal - $link
let r_high = 1.05 * 2 * $rcal - $link
set v_leg = "$&v_leg"
set r_low = "$&r_low"
set r_high = "$&r_high"
alterparam cal = 0
alterparam rb63 = $r_low
reset
op
let v_low = v(ncom)
set v_low = "$&v_low"
alterparam rb63 = $r_high
reset
op
let v_high = v(ncom)
let r_trip = $r_low + ($v_leg - $v_low) / (v_high - $v_low) * ($r_high - $r_low) + $link
let signed_pct = (r_trip / (2 * $rcal) - 1) * 100
let error_pct = abs(signed_pct)
let trip_kohm = r_trip / 1k
echo "high_trip_kohm_vqps0 = $&trip_kohm"
echo "high_signed_pct_vqps0 = $&signed_pct"
echo "high_error_pct_vqps0 = $&error_pct"

* mode 2, vqps 0 V
alterparam vq = 0
alterparam mode = 2
alterparam cal = 1
reset
op
let v_leg = v(ncom)
let ncom_mv = v(ncom) * 1e3
let nref_mv = v(nref) * 1e3
echo "low_ncom_mv_vqps0 = $&ncom_mv"
echo "low_nref_mv_vqps0 = $&nref_mv"
set ncom_low_vqps0 = "$&ncom_mv"
set nref_low_vqps0 = "$&nref_mv"
let demand_mv = ncom_mv - nref_mv
echo "low_trim_demand_mv_vqps0 = $&demand_mv"
let r_low = 0.95 * 0.5 * $rcal - $link
let r_high = 1.05 * 0.5 * $rcal - $link
set v_leg = "$&v_leg"
set r_low = "$&r_low"
set r_high = "$&r_high"
alterparam cal = 0
alterparam rb63 = $r_low
reset
op
let v_low = v(ncom)
set v_low = "$&v_low"
alterparam rb63 = $r_high
reset
op
let v_high = v(ncom)
let r_trip = $r_low + ($v_leg - $v_low) / (v_high - $v_low) * ($r_high - $r_low) + $link
let signed_pct = (r_trip / (0.5 * $rcal) - 1) * 100
let error_pct = abs(signed_pct)
let trip_kohm = r_trip / 1k
echo "low_trip_kohm_vqps0 = $&trip_kohm"
echo "low_signed_pct_vqps0 = $&signed_pct"
echo "low_error_pct_vqps0 = $&error_pct"

* mode 1, vqps 3.2 V
alterparam vq = 3.2
alterparam mode = 1
alterparam cal = 1
reset
dc Vqps 0 $&vq_stop 0.1
let last = length(v(ncom)) - 1
if abs(v(vqps)[last] - vq_stop) gt 1u
  echo "bench: the sweep of vqps ended away from its level"
  quit 1
end
let v_leg = v(ncom)[last]
let ncom_mv = v(ncom)[last] * 1e3
let nref_mv = v(nref)[last] * 1e3
echo "high_ncom_mv_vqps32 = $&ncom_mv"
echo "high_nref_mv_vqps32 = $&nref_mv"
set ncom_high_vqps32 = "$&ncom_mv"
set nref_high_vqps32 = "$&nref_mv"
let demand_mv = ncom_mv - nref_mv
echo "high_trim_demand_mv_vqps32 = $&demand_mv"
let r_low = 0.95 * 2 * $rcal - $link
let r_high = 1.05 * 2 * $rcal - $link
set v_leg = "$&v_leg"
set r_low = "$&r_low"
set r_high = "$&r_high"
alterparam cal = 0
alterparam rb63 = $r_low
reset
dc Vqps 0 $&vq_stop 0.1
let last = length(v(ncom)) - 1
if abs(v(vqps)[last] - vq_stop) gt 1u
  echo "bench: the sweep of vqps ended away from its level"
  quit 1
end
let v_low = v(ncom)[last]
set v_low = "$&v_low"
alterparam rb63 = $r_high
reset
dc Vqps 0 $&vq_stop 0.1
let last = length(v(ncom)) - 1
if abs(v(vqps)[last] - vq_stop) gt 1u
  echo "bench: the sweep of vqps ended away from its level"
  quit 1
end
let v_high = v(ncom)[last]
let r_trip = $r_low + ($v_leg - $v_low) / (v_high - $v_low) * ($r_high - $r_low) + $link
let signed_pct = (r_trip / (2 * $rcal) - 1) * 100
let error_pct = abs(signed_pct)
let trip_kohm = r_trip / 1k
echo "high_trip_kohm_vqps32 = $&trip_kohm"
echo "high_signed_pct_vqps32 = $&signed_pct"
echo "high_error_pct_vqps32 = $&error_pct"

* mode 2, vqps 3.2 V
alterparam vq = 3.2
alterparam mode = 2
alterparam cal = 1
reset
dc Vqps 0 $&vq_stop 0.1
let last = length(v(ncom)) - 1
if abs(v(vqps)[last] - vq_stop) gt 1u
  echo "bench: the sweep of vqps ended away from its level"
  quit 1
end
let v_leg = v(ncom)[last]
let ncom_mv = v(ncom)[last] * 1e3
let nref_mv = v(nref)[last] * 1e3
echo "low_ncom_mv_vqps32 = $&ncom_mv"
echo "low_nref_mv_vqps32 = $&nref_mv"
set ncom_low_vqps32 = "$&ncom_mv"
set nref_low_vqps32 = "$&nref_mv"
let demand_mv = ncom_mv - nref_mv
echo "low_trim_demand_mv_vqps32 = $&demand_mv"
let r_low = 0.95 * 0.5 * $rcal - $link
let r_high = 1.05 * 0.5 * $rcal - $link
set v_leg = "$&v_leg"
set r_low = "$&r_low"
set r_high = "$&r_high"
alterparam cal = 0
alterparam rb63 = $r_low
reset
dc Vqps 0 $&vq_stop 0.1
let last = length(v(ncom)) - 1
if abs(v(vqps)[last] - vq_stop) gt 1u
  echo "bench: the sweep of vqps ended away from its level"
  quit 1
end
let v_low = v(ncom)[last]
set v_low = "$&v_low"
alterparam rb63 = $r_high
reset
dc Vqps 0 $&vq_stop 0.1
let last = length(v(ncom)) - 1
if abs(v(vqps)[last] - vq_stop) gt 1u
  echo "bench: the sweep of vqps ended away from its level"
  quit 1
end
let v_high = v(ncom)[last]
let r_trip = $r_low + ($v_leg - $v_low) / (v_high - $v_low) * ($r_high - $r_low) + $link
let signed_pct = (r_trip / (0.5 * $rcal) - 1) * 100
let error_pct = abs(signed_pct)
let trip_kohm = r_trip / 1k
echo "low_trip_kohm_vqps32 = $&trip_kohm"
echo "low_signed_pct_vqps32 = $&signed_pct"
echo "low_error_pct_vqps32 = $&error_pct"
* the inputs' highest level at a threshold, against the core's 0.2 V of headroom
let levels = vector(8)
let levels[0] = $ncom_high_vqps0
let levels[1] = $ncom_low_vqps0
let levels[2] = $ncom_high_vqps32
let levels[3] = $ncom_low_vqps32
let levels[4] = $nref_high_vqps0
let levels[5] = $nref_low_vqps0
let levels[6] = $nref_high_vqps32
let levels[7] = $nref_low_vqps32
let input_max_mv = vecmax(levels)
echo "input_max_mv = $&input_max_mv"
.endc
.end

etfuse64 leakage: normal trip resistance with every other fuse intact and then blown
.include $ROOT/spice/efuse.spice
.include $ROOT/spice/fusecell.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/rowdriver.spice
.include $ROOT/spice/wellswitch.spice
.include $ROOT/spice/array64.spice
.include $ROOT/spice/refcal64.spice

* read path held in one state: a calibration leg, or fuse 63 (row 7, column 7) at rb63
.param cal=1 mode=0 vq={vqps} rb63=8k pb63=1 pblank=0 rblank=1T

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

* the other 63 fuses intact (pblank 0) or open (pblank 1, 1 Tohm), which cuts their cells off bl;
* through 10 Mohm a cell's leakage still flows, since it drops only about 40 mV there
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
* Each op opens a plot of its own, so every value is kept in a variable at once.
op
let rcal = v(copy_top) / 20u
let link = v(link_top) / 1m
let r_low = 0.97 * rcal - link
let r_high = 1.03 * rcal - link
set rcal = "$&rcal"
set link = "$&link"
set r_low = "$&r_low"
set r_high = "$&r_high"

* normal leg
alterparam mode = 0
alterparam cal = 1
reset
op
let v_leg = v(ncom)
let leg_current = (v(xrefcal.bl8) - v(xrefcal.f8)) / $rcal
set v_leg = "$&v_leg"
set leg_current = "$&leg_current"

* fuse 63 with every other fuse intact
alterparam pblank = 0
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
let trip_intact = $r_low + ($v_leg - $v_low) / (v_high - $v_low) * ($r_high - $r_low) + $link
set trip_intact = "$&trip_intact"
let trip_kohm = trip_intact / 1k
echo "trip_intact_kohm = $&trip_kohm"

* fuse 63 with every other fuse blown
alterparam pblank = 1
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
let trip_blown = $r_low + ($v_leg - $v_low) / (v_high - $v_low) * ($r_high - $r_low) + $link
set trip_blown = "$&trip_blown"
let trip_kohm = trip_blown / 1k
echo "trip_blown_kohm = $&trip_kohm"

let shift_ohm = $trip_blown - $trip_intact
let shift_mv = abs(shift_ohm * $leg_current) * 1e3
echo "shift_ohm = $&shift_ohm"
echo "shift_mv = $&shift_mv"
.endc
.end

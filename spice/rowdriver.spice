* row driver: wlp at vqps through a level shifter, wlr at vdd through a buffer
.subckt rowdriver wlp_in wlr_in wlp wlr vmax vqps vdd vss
Xshift wlp_in on onb vmax vdd vss levelshift

* program line, on vqps with its well on vmax
* onb sits at vmax whenever vdd is missing, so this stage holds wlp at vss then.
* Both devices are weak on purpose: wlp's edges take tens of ns, so the Mp gate-drain
* capacitance moves the row's other f nodes, and their fuses' current, only a little.
XPo wlp onb vqps vmax sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNo wlp onb vss  vss  sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* read line, thin oxide on vdd: it drives only the hv gates of Mr
XPr1 wlrb wlr_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr1 wlrb wlr_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPr2 wlr  wlrb   vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XNr2 wlr  wlrb   vss vss sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends rowdriver

* Level shifter, vdd logic to vmax: out follows in, outb is its complement.
* With vdd missing the inputs mean nothing, so a detector built of hv devices on vmax
* (present pulls low once vdd is a threshold up) pulls out to vss and lets outb rise
* to vmax. The cross-coupled pair then holds that state from vmax alone.
.subckt levelshift in out outb vmax vdd vss
XPi inb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNi inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 10 times the PMOS's W/L, for sf at -40 C and vqps 3.6 V
XN1 outb in  vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XN2 out  inb vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XP1 outb out  vmax vmax sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 out  outb vmax vmax sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vdd detector
* the long pull-up passes about a microamp from vmax at 3.6 V
XPd missing vss vmax vmax sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd missing vdd vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNf out missing vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends levelshift

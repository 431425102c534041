* row driver: wlp at vqps through a level shifter, wlr at vdd through a buffer
.subckt rowdriver wlp_in wlr_in wlp wlr vmax vqps vdd vss
Xshift wlp_in on onb absent vqps vmax vdd vss levelshift

* program line on vqps, well on vmax
* onb sits at vqps whenever vdd is missing, so this stage holds wlp at vss then.
* Both devices are weak on purpose: wlp's edges take tens of ns, so the Mp gate-drain
* capacitance moves the row's other f nodes, and their fuses' current, only a little.
XPo wlp onb vqps vmax sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNo wlp onb vss  vss  sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* read line, thin oxide on vdd: it drives only the hv gates of Mr
XPr1 wlrb wlr_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr1 wlrb wlr_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPr2 wlrd wlrb   vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XNr2 wlrd wlrb   vss vss sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 0.5u x 18u, about 9 kohm: with the eight Mr gates it sets the line's edges, 15 to 23 ns from
* 10 to 90 % at the far cell, and passes at most about 0.13 mA of gate charge. Sub-ns edges
* pushed Mr's channel charge through the row's links at about 0.25 mA and kicked bl 46 mV below
* vss. A weak output stage gave slow edges too, but the array deck then stopped in its reads.
XRw wlrd wlr vss rppd w=0.5u l=18u b=0
.ends rowdriver

* Level shifter, vdd logic to vqps: out follows in, outb is its complement.
* Its PMOS sources are on vqps and only their wells on vmax, since vmax floats while vqps
* passes through vdd. With vdd missing the inputs mean nothing, so a detector built of hv
* devices on vqps (present pulls low once vdd is a threshold up) pulls out to vss and lets
* outb rise to vqps. The cross-coupled pair then holds that state from vqps alone.
.subckt levelshift in out outb absent vq vmax vdd vss
XPb inb0 in   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNb inb0 in   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Make before break: each pull-down's gate rises at once and falls over about 20 ns through
* a long limiter, so the side going low is pulled down while the other side's pull-down still
* holds, and no latch node floats while the other swings. With both gates switched together,
* the node being released was kicked 0.1 to 0.4 V below vss, where its PMOS gate sees more
* than 3.3 V from vq.
XPi  inb  in   vdd  vdd sg13_lv_pmos w=0.3u  l=0.3u  ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNli inb  vdd  dni  vss sg13_lv_nmos w=0.15u l=10u   ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XNsi dni  in   vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPj  ina  inb0 vdd  vdd sg13_lv_pmos w=0.3u  l=0.3u  ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNlj ina  vdd  dnj  vss sg13_lv_nmos w=0.15u l=10u   ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XNsj dnj  inb0 vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* gate capacitors that set the slow fall with the limiters
XCi vss inb vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCj vss ina vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the limiters' sources: without these an input edge kicked them 0.11 V below vss, and the
* limiter's gate-source reached 1.44 V at fast_hot
XCdi vss dni vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCdj vss dnj vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull-downs under cascodes with their gates on vdd: the 3.3 V swing of out and outb stays
* off the pull-down gates, whose charge kicked the latch 0.26 V above vq
* 20 times the PMOS's W/L, for sf at -40 C and vqps 3.3 V
* each cascode's source pulled to vdd while its pull-down is off, so it never floats: with
* only subthreshold currents on m1 and m2 the operating points failed at the cold corners
XQ1 m1   ina  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XQ2 m2   inb  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XN1 m1   ina  vss vss sg13_hv_nmos w=6u  l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XC1 outb vdd  m1  vss sg13_hv_nmos w=12u l=0.6u ng=2 as=4.08p ad=2.04p ps=24.68u pd=12.34u
XN2 m2   inb  vss vss sg13_hv_nmos w=6u  l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XC2 out  vdd  m2  vss sg13_hv_nmos w=12u l=0.6u ng=2 as=4.08p ad=2.04p ps=24.68u pd=12.34u
* 0.5u/1u: at 0.5u/0.5u the cascoded pull-down could not overcome the PMOS at the slow corners
* (outb stalled at 2.6 V at sf, -40 C, vqps 3.3 V) and the latch flipped only when the other
* side let go about 25 ns later, in a regeneration that stopped the transient; at 1u the falling
* side is below 0.7 V 8 ns after the input at sf, -40 C and below 0.12 V at the other corners
XP1 outb out  vq  vmax sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 out  outb vq  vmax sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vdd detector
* absent sits at vq while vdd is missing; the long pull-up passes about a microamp
* from vqps at 3.3 V
XPd absent vss vq vmax sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd absent vdd vss  vss  sg13_hv_nmos w=4u   l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNf out absent vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends levelshift

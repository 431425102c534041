* column: current-limited program switch, bl pull-down, read isolation and the mux T-switch
.subckt column bl ncom csel cselb colp pbias vmax vqps vdd vss
* sel follows colp on vqps levels; with vdd missing it sits at vss
Xshift colp sel selb absent vqps vmax vdd vss levelshift

* program switch: the output of an hv PMOS mirror, so the link gets a bounded current
* 1000u/1u from 10u/1u: 13.5 mA from 135 uA, less where Pc runs in triode, as at ss, 125 C,
* vqps 3.0 V through 200 ohm and its wires
XPd pg pg vqps vmax sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPc bl pg vqps vmax sg13_hv_pmos w=1000u l=1u ng=100 as=173.4p ad=170p ps=1034.68u pd=1034u
* holds Pc's gate at vqps unless the column is programmed; pulled to vqps itself, never vmax
* 0.5u/2u: at 2u/0.5u Pc's gate rose 1.2 V in 25 ns at the column's release, and Pc's
* gate-drain capacitance lifted the floating bl 70 mV above vqps
XPu pg sel vqps vmax sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* mirror reference: a copy of a quarter bias unit, switched by colp, then 54 times into the
* diode, 135 uA, 13.5 ibias. Three sigma of the chain's mismatch from the window's ends, 13
* left fuse 63 (200 ohm, ibias 9 uA, ss, 125 C) 0.2 mA above 10 mA, and 14 left fuse 0
* (50 ohm, 11 uA, ff, 1.32 V, -40 C) 0.6 mA under 20 mA.

* The reference turns on a few hundred ns after colp, once the row's Mp conducts, and off at
* once. Turned on first, Pc charged bl to vqps with no load, and when Mp turned on bl fell
* 2 V in 20 ns and pulled Pc's gate down through its gate-drain capacitance: the pulse's edge
* overshot the steady current by 7 to 25 %. colpn falls slowly through a long pull-down into
* its gate capacitor and rises through a plain PMOS.
XIp colpn colp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIn colpn colp vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XCd vss colpn vss vss sg13_lv_nmos w=8u l=6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 2u/4u: a quarter of a bias unit at its length, 2.5 uA, so pbias carries little more load;
* a 2u/1u copy gave 18 % less than a unit at ss, 125 C
XRu ru pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRs nr colpn ru vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRd nr nr vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRk nr colpn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRm x nr vss vss sg13_lv_nmos w=54u l=2u ng=27 as=9.52p ad=9.52p ps=73.4u pd=73.4u
* The hv NMOS is the switch and the cascode: x stays a threshold below vdd, so the thin-oxide
* sink never sees the diode's 1.5 V.
XMc pg colp x vss sg13_hv_nmos w=40u l=0.6u ng=4 as=8.5p ad=6.8p ps=51.7u pd=41.36u

* bl pull-down, on while neither csel nor colp is high
XPn1 nor_mid csel vdd     vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPn2 hold    colp nor_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNn1 hold    csel vss     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNn2 hold    colp vss     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 8u/1u: bl stands at vqps when a pulse ends, and the next row's Mr or Mp pulls what is left
* through that row's link. At 1u/1u bl was still at 0.68 V 0.5 us after col_prog fell at
* slow_hot, and a read of row 7 then passed 145 uA through fuse 56. As bl comes down, the
* cells' f nodes follow it through their links at well under a microamp.
XNh bl hold vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* and while vdd is missing, from the shifter's detector: as vdd ramps down, Mi's gate pulled
* a floating bl 70 mV below vss, where Pc's gate at vqps saw 3.37 V from its drain
XNm bl absent vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* read isolation: rd stays a threshold below vdd while bl is at vqps
* 240u/0.6u: 2.8 mV at 20 uA, gate 1.08 V, slow_cold, which the legs copy. At 480u it dropped
* 1.4 mV but held 1.5 pF of the 3.4 pF that a read charges through its link, and a fuse 6 mV
* above the threshold, read after an intact one, lost 4.8 mV of it at slow_hot.
XMi rd vdd bl vss sg13_hv_nmos w=240u l=0.6u ng=24 as=42.5p ad=40.8p ps=274.4u pd=268.8u

* mux T-switch as in the etfuse front end
* Its edges stay fast: a turn-off over tens of ns, overlapping the next column's turn-on, sent
* ifus into the fuse just read and cost the fuses 6 mV above the threshold their margin.
XSa ncom csel  mid vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XSb mid  csel  rd  vss sg13_lv_nmos w=72u l=0.13u ng=16 as=13.77p ad=12.24p ps=87.12u pd=77.44u
XSg mid  cselb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends column

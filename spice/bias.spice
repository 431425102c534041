* etfuse bias: reference and fuse branches, tail and DAC bias from ibias
.subckt bias ibias nref ncom vtail pbias pd pdb imode0 imode0b imode1b vdd vss

* input diode, gate tied below its cascode, so that it sees the same VSD as every unit
XMd    xd    pbias vdd   vdd sg13_lv_pmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XMdc   pbias vss   xd    vdd sg13_lv_pmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* cascode gates sit at vss: with outputs under 0.2 V this leaves the mirror 0.45 V or more at 1.08 V
XMsw   pbias pdb   swmid vss sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsw2  swmid pdb   ibias vss sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* series switch opens the pin in power-down, as two devices in series: with both off the
* middle node rises, which cuts the leakage from the clamped pbias into the pin (8 nA at
* fast_hot with 4u devices, 4 nA with 2u; they drop 11 mV at slow_cold)

* Both branches are built of 10 uA units, each a copy of the diode with its own cascode, so
* that the margin modes can move the fuse current in steps. The units are 8u/4u (gm/Id near
* 5), a quarter of the area that 0.1 % sigma between two units and two would need, because
* pbias must settle within the 800 ns settle phase (see the precharge). The branch mismatch,
* about 0.2 % sigma, moves the calibration input and not the threshold in resistance, since
* the fuse branch carries the same current in calibration and in every read.
* Unit 1 keeps its current flowing into a dump while it is off in a high-threshold read, so
* its drain node and pbias stay put. Units 2 and 3 are off except in the low-threshold reads,
* to save their 20 uA in every other read. They turn on into ncom with fuse 0's select, which
* kicks pbias for both branches alike: the low threshold came out within 2.1 % of Rcal/2 at
* fast_hot and slow_cold either way (margin bench), against 2.1 to 2.2 % with a dump before.

* reference branch, two units
XMr0   xr0   pbias vdd   vdd sg13_lv_pmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XMr0c  nref  vss   xr0   vdd sg13_lv_pmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMr1   xr1   pbias vdd   vdd sg13_lv_pmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XMr1c  nref  vss   xr1   vdd sg13_lv_pmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* fuse branch: unit 0 always on, unit 1 on the dump at the high threshold (imode0), units 2
* and 3 into ncom at the low threshold (imode1b low)
XMf0   xf0   pbias vdd   vdd sg13_lv_pmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XMf0c  ncom  vss   xf0   vdd sg13_lv_pmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMf1   xf1   pbias vdd   vdd sg13_lv_pmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XMf1c  ncom  imode0  xf1 vdd sg13_lv_pmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMf1d  vss   imode0b xf1 vdd sg13_lv_pmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMf2   xf2   pbias vdd   vdd sg13_lv_pmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XMf2c  ncom  imode1b xf2 vdd sg13_lv_pmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMf3   xf3   pbias vdd   vdd sg13_lv_pmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XMf3c  ncom  imode1b xf3 vdd sg13_lv_pmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* NMOS bias, 2.5 uA
XMb    nbias pbias vdd   vdd sg13_lv_pmos w=2u  l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* a quarter of a unit's W/L in a quarter of its area, so it adds little to pbias
XMnb   nbias nbias nbsrc vss sg13_lv_nmos w=4u  l=4u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
* long L for a quiet NMOS reference
XMnbs  nbsrc pdb   vss   vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
* twin of XMnts, so that both sides of the NMOS mirror see the same drop

* tail bias, 2.5 uA into a 1/16 replica of the tail
XMnt   vtail nbias ntsrc vss sg13_lv_nmos w=4u  l=4u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
XMnts  ntsrc pdb   vss   vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
* opens in power-down: with its gate at vss the long XMnt still leaks 76 nA at fast_hot
* from the clamped vtail, and with its source lifted under 4 nA; minimum L leaks least
XMtd   vtail vtail vdd   vdd sg13_lv_pmos w=5u  l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
* tail is 80u/2u, so this diode gives 40 uA in moderate inversion


* power-down clamps
XMpu1  pbias pdb   vdd   vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMpu2  vtail pdb   vdd   vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMpn   nbias pd    vss   vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* pbias precharge
* Left alone after pd falls, pbias settles on the diode's 1/gm with the unit, DAC and pin
* capacitance on it (about 110 ns at fast_hot, 5 pF), and from vdd that took 0.8 us. For the
* first 65 to 75 ns the replica XMqr, five units strong, joins pbias through XMqs and the long
* XMqk sinks about 55 uA from it, so pbias lands within about 25 mV of its final value over
* 9 to 11 uA and the corners, and the diode settles the rest.
XMqr   replica replica vdd vdd sg13_lv_pmos w=10u l=1u ng=4 as=1.49p ad=1.49p ps=11.3u pd=11.3u
XMqs   pbias precharge replica vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMqk   replica precharge pd vss sg13_lv_nmos w=2.2u l=4u ng=1 as=0.75p ad=0.75p ps=5.08u pd=5.08u
* The sink returns into pd, so that in power-down the replica, switch and sink have every
* terminal at vdd and neither leak nor draw gate current. XMqk is long, so that its current
* tracks the replica's over the corners.

* precharge pulse: high in power-down, low once delayed has charged through XMqd
XMqd   delayed vss pdb vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.08p ad=0.08p ps=1.36u pd=1.36u
XMqc   pd delayed pd vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMqp   precharge delayed vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMqn   precharge delayed pd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* XMqc holds the delay. A 45 um XMqd on its own gate gave a delay set by how the simulator
* splits the channel charge at the pdb edge, 77 ns on the schematic and 208 ns extracted.

.ends bias

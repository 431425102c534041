* etfuse bias: reference mirror, tail and DAC bias from ibias
.subckt bias ibias nref ncom vtail pbias pd pdb vdd vss

* input diode, gate tied below its cascode
XMd    xd    pbias vdd   vdd sg13_lv_pmos w=16u l=8u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
* half of one output device, same L, so both outputs see the same VSD as the diode
XMdc   pbias vss   xd    vdd sg13_lv_pmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* cascode gates sit at vss: with outputs under 0.2 V this leaves the mirror 0.45 V or more at 1.08 V
XMsw   pbias pdb   swmid vss sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
XMsw2  swmid pdb   ibias vss sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
* series switch opens the pin in power-down, as two devices in series: with both off the
* middle node rises, which cuts the leakage from the clamped pbias into the pin

* reference and fuse branches, 20 uA each
XMr    xr    pbias vdd   vdd sg13_lv_pmos w=32u l=8u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u
* 256 um2 at gm/Id near 5 for 0.1% branch match
XMf    xf    pbias vdd   vdd sg13_lv_pmos w=32u l=8u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u
* twin of XMr, its own instance so the pair mismatches
XMrc   nref  vss   xr    vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
* cascode keeps the branch current flat over the node voltage
XMfc   ncom  vss   xf    vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u

* NMOS bias, 2.5 uA
XMb    nbias pbias vdd   vdd sg13_lv_pmos w=4u  l=8u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
* eighth of an output device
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

* wire loads
Cw1 pbias vss 30f
Cw2 vtail vss 10f
Cw4 nbias vss 5f
Cw5 xr    vss 3f
Cw6 xf    vss 3f
Cw7 xd    vss 3f
.ends bias

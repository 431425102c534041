* etfuse preamp: PMOS pair with NMOS mirror load
.subckt preamp inp inn out diode vtail vdd vss
XM5 tail vtail vdd  vdd sg13_lv_pmos w=80u l=2u ng=8 as=13.6p ad=13.6p ps=86.8u pd=86.8u
* 40 uA, wide so it stays 0.18 V above VDsat at slow_cold

XM1 diode inp tail vdd sg13_lv_pmos w=64u l=2u ng=8 as=10.9p ad=10.9p ps=70.8u pd=70.8u
* moderate inversion (gm/Id near 16 at slow_cold) for gm at low current; L of 2u keeps gds1 a third of gds3, and
* 128 um2 keeps the gate load on ncom small enough to settle 12 mV fuse steps in 95 ns
* n-well on vdd, so the gate-to-well capacitance does not couple ncom into nref through the tail
XM2 out   inn tail vdd sg13_lv_pmos w=64u l=2u ng=8 as=10.9p ad=10.9p ps=70.8u pd=70.8u
* other half of the pair, its own instance so the two mismatch

XM3 diode diode vss vss sg13_lv_nmos w=50u l=10u ng=5 as=8.5p ad=8.5p ps=55u pd=55u
* the load's Early voltage sets the gain; long L, and W chosen so that
* VGS3 leaves the pair 50 mV above VDsat at fast_hot
XM4 out   diode vss vss sg13_lv_nmos w=50u l=10u ng=5 as=8.5p ad=8.5p ps=55u pd=55u
* mirror half of the load

Cw1 tail  vss 15f
Cw2 out   vss 10f
Cw3 diode vss 10f
.ends preamp

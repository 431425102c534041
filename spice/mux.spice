* etfuse fuse mux: eight fuse switches and the calibration resistor
.subckt mux ncom fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 vss
* each switch: about 110 to 160 ohm; minimum L, because the halo implant leaves it
* far less off-state leakage at fast_hot than L = 0.5u (22 nA at 8u); 8u wide so that
* the drop mismatch against S8 stays near 0.06 mV sigma at slow_cold
XS0 ncom sel0 fuse0 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XS1 ncom sel1 fuse1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XS2 ncom sel2 fuse2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XS3 ncom sel3 fuse3 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XS4 ncom sel4 fuse4 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XS5 ncom sel5 fuse5 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XS6 ncom sel6 fuse6 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XS7 ncom sel7 fuse7 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XS8 ncom sel8 rcal  vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XRcal rcal vss vss rppd w=2.5u l=77u b=0
* equal to Rref by geometry
* ncom runs past nine switches
Cw1 ncom vss 30f
Cw2 rcal vss 5f
.ends mux

* etfuse fuse mux: eight fuse switches and the calibration resistor
.subckt mux ncom fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 vss
* each switch: 200 to 270 ohm; minimum L, because the halo implant leaves it
* 30 times less off-state leakage than L = 0.5u at fast_hot (11 nA against 350 nA)
XS0 ncom sel0 fuse0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1 ncom sel1 fuse1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2 ncom sel2 fuse2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS3 ncom sel3 fuse3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS4 ncom sel4 fuse4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS5 ncom sel5 fuse5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS6 ncom sel6 fuse6 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS7 ncom sel7 fuse7 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS8 ncom sel8 rcal  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRcal rcal vss vss rppd w=2.5u l=77u b=0
* equal to Rref by geometry
* ncom runs past nine switches
Cw1 ncom vss 30f
Cw2 rcal vss 5f
.ends mux

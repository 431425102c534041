* etfuse fuse mux: eight fuse T-switches and the calibration resistor
.subckt mux ncom fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vss
* Each input is a T-switch: two series halves with a shunt from the midpoint to vss while
* deselected. A first half then always sees ncom against a grounded midpoint, so what it
* leaks no longer depends on the fuse behind it. Minimum L, because the halo implant leaves
* far less off-state leakage there than at longer L. Two 16u halves drop what one 8u switch
* did (101 ohm either way at fast_hot, trip bench on the schematic), and the 0.5u shunt only
* has to sink one first half's leakage.

* fuse 0
XA0 ncom  sel0  mid0 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XB0 mid0  sel0  fuse0 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XG0 mid0  selb0 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fuse 1
XA1 ncom  sel1  mid1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XB1 mid1  sel1  fuse1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XG1 mid1  selb1 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fuse 2
XA2 ncom  sel2  mid2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XB2 mid2  sel2  fuse2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XG2 mid2  selb2 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fuse 3
XA3 ncom  sel3  mid3 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XB3 mid3  sel3  fuse3 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XG3 mid3  selb3 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fuse 4
XA4 ncom  sel4  mid4 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XB4 mid4  sel4  fuse4 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XG4 mid4  selb4 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fuse 5
XA5 ncom  sel5  mid5 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XB5 mid5  sel5  fuse5 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XG5 mid5  selb5 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fuse 6
XA6 ncom  sel6  mid6 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XB6 mid6  sel6  fuse6 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XG6 mid6  selb6 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fuse 7
XA7 ncom  sel7  mid7 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XB7 mid7  sel7  fuse7 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XG7 mid7  selb7 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* calibration input
XA8 ncom  sel8  mid8 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XB8 mid8  sel8  rcal  vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XG8 mid8  selb8 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XRcal rcal vss vss rppd w=2.5u l=77u b=0
* equal to Rref by geometry

* wire loads
* ncom runs past nine first halves
Cw1 ncom vss 30f
Cw2 rcal vss 5f
.ends mux

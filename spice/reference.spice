* etfuse reference branch: dummy T-switch, Rref and the leakage copies
.subckt reference nref vss vdd
XSdA nref vdd  dmid vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XSdB dmid vdd  rtop vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XSdG dmid vss  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* copy of a selected mux T-switch, both halves on and its shunt off, so both branches
* carry the same switch drop and lose the same through the shunt
XRref rtop vss vss rppd w=2.5u l=77u b=0
* 8.0 kohm: 20 uA puts nref near 0.165 V, which lifts the pair source for headroom at fast_hot

* leakage copies
* Eight first halves are off on ncom in calibration and in every read, each from ncom into
* its grounded midpoint (46 nA each at fast_hot, read bench on the schematic), so nref loses
* the same through eight off copies of a first half into vss.
XL0 nref vss vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XL1 nref vss vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XL2 nref vss vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XL3 nref vss vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XL4 nref vss vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XL5 nref vss vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XL6 nref vss vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u
XL7 nref vss vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.0u pd=17.4u

* wire loads
* nref runs past the eight copies as ncom runs past the mux
Cw1 nref vss 30f
Cw2 rtop vss 5f
.ends reference

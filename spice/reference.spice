* etfuse reference branch: dummy switch, Rref and the leakage copies
.subckt reference nref vss vdd
XSd  nref vdd rtop vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
* copy of a mux switch, always on, so both branches carry the same switch drop
XRref rtop vss vss rppd w=2.5u l=77u b=0
* 8.0 kohm: 20 uA puts nref near 0.165 V, which lifts the pair source for headroom at fast_hot

* leakage copies
* eight fuse switches are off in calibration and reads alike and leak out of ncom (about 24 nA
* each at fast_hot), so nref loses the same through eight off copies of a mux switch
XL0 nref vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XL1 nref vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XL2 nref vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XL3 nref vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XL4 nref vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XL5 nref vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XL6 nref vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
XL7 nref vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u

* nref runs past the eight copies as ncom runs past the mux
Cw1 nref vss 30f
Cw2 rtop vss 5f
.ends reference

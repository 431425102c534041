* etfuse reference branch: dummy switch and Rref
.subckt reference nref vss vdd
XSd  nref vdd rtop vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=9.36u
* copy of a mux switch, always on, so both branches carry the same switch drop
XRref rtop vss vss rppd w=2.5u l=77u b=0
* 8.0 kohm: 20 uA puts nref near 0.165 V, which lifts the pair source for headroom at fast_hot
Cw1 nref vss 10f
Cw2 rtop vss 5f
.ends reference

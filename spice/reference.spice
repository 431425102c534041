* etfuse reference branch: dummy T-switch, Rref and the leakage copies
.subckt reference nref vss vdd
XSdA nref vdd  dmid vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XSdB dmid vdd  rtop vss sg13_lv_nmos w=72u l=0.13u ng=16 as=13.77p ad=12.24p ps=87.12u pd=77.44u
XSdG dmid vss  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* copy of a selected mux T-switch, both halves on and its shunt off, so both branches
* carry the same switch drop and lose the same through the shunt
XRref rtop vss vss rppd w=2.5u l=77u b=0
* 8.0 kohm: 20 uA puts nref near 0.165 V, which lifts the pair source for headroom at fast_hot

* leakage copies
* Eight first halves are off on ncom in calibration and in every read, each from ncom into
* its grounded midpoint (about 28 nA each at fast_hot, op points), so nref loses
* the same through eight off copies of a first half into vss.
XL0 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XL1 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XL2 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XL3 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XL4 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XL5 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XL6 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XL7 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u

* wire loads
* nref runs past the eight copies as ncom runs past the mux
Cw1 nref vss 30f
Cw2 rtop vss 5f
.ends reference

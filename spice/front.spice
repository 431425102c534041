* etfuse front end: reference branch and fuse mux, drawn as one cell
.subckt front ncom nref fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vdd vss

* reference branch
XSdA nref vdd  dmid vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XSdB dmid vdd  rtop vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.59p ad=3.06p ps=29.04u pd=19.36u
XSdG dmid vss  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* copy of a selected mux T-switch, both halves on and its shunt off, so both branches
* carry the same switch drop and lose the same through the shunt
* 8.0 kohm: 20 uA puts nref near 0.165 V, which lifts the pair source for headroom at fast_hot
* Rref and Rcal are two series strips each, drawn D A B B A D (A Rref, B Rcal, D a dummy
* strip on vss). The kit scales rppd mismatch with the root of the area, so the strips are
* as large as the settling allows. Their capacitance slows the way back from an open fuse,
* and front_settle at slow_cold went over its 90 ns aim with 3.5u x 53.76u (extracted layout).
XRref1 rtop    ref_mid vss rppd w=3.25u l=49.92u b=0
XRref2 ref_mid vss     vss rppd w=3.25u l=49.92u b=0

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


* clamps
* An open fuse takes ncom to vdd, and without a clamp its way back after the next select took
* 104 ns at slow_cold, over the 100 ns that a read gives (front_settle bench, extracted).
* Each input has a PMOS to vss with its gate on vss, so an open fuse leaves ncom at 0.71 V at
* slow_cold. Gated by the other input, as they were at first, the clamps left it at 0.87 V,
* and the way back from there cost 4 ns more at the stated ibias and wire loads. Both clamps
* sit at the inputs' common voltage in calibration and at every threshold, so they lose the
* same and the threshold stays put: 5.0 nA each at fast_hot (single device at 0.154 V,
* against 0.05 nA when gated by the other input).
XCcom vss vss ncom vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCref vss vss nref vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fuse mux
* Each input is a T-switch: two series halves with a shunt from the midpoint to vss while
* deselected. A first half then always sees ncom against a grounded midpoint, so what it
* leaks no longer depends on the fuse behind it. Minimum L, because the halo implant leaves
* far less off-state leakage there than at longer L. The first half is narrow, 9u, because
* the leakage mismatch between the inputs grows with the root of its width: 9.0 nA sigma for
* eight halves against eight copies at fast_hot, against 12.2 nA with 16u (op points, 100
* seeds). The second half is 18u. While it is on, its channel and junctions load the read
* node, whose RC against Rcal sets the settling after a select change: at 72u they cost 5 ns
* of it at slow_cold for 130 ohm less switch, and the switch drop is the same in every input,
* so calibration cancels it. The 0.5u shunt sinks one first half's leakage from ncom and the
* second half's from the pin, which an open fuse leaves high.

* fuse 0
XA0 ncom  sel0  mid0 vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XB0 mid0  sel0  fuse0 vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.59p ad=3.06p ps=29.04u pd=19.36u
XG0 mid0  selb0 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fuse 1
XA1 ncom  sel1  mid1 vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XB1 mid1  sel1  fuse1 vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.59p ad=3.06p ps=29.04u pd=19.36u
XG1 mid1  selb1 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fuse 2
XA2 ncom  sel2  mid2 vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XB2 mid2  sel2  fuse2 vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.59p ad=3.06p ps=29.04u pd=19.36u
XG2 mid2  selb2 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fuse 3
XA3 ncom  sel3  mid3 vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XB3 mid3  sel3  fuse3 vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.59p ad=3.06p ps=29.04u pd=19.36u
XG3 mid3  selb3 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fuse 4
XA4 ncom  sel4  mid4 vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XB4 mid4  sel4  fuse4 vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.59p ad=3.06p ps=29.04u pd=19.36u
XG4 mid4  selb4 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fuse 5
XA5 ncom  sel5  mid5 vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XB5 mid5  sel5  fuse5 vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.59p ad=3.06p ps=29.04u pd=19.36u
XG5 mid5  selb5 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fuse 6
XA6 ncom  sel6  mid6 vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XB6 mid6  sel6  fuse6 vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.59p ad=3.06p ps=29.04u pd=19.36u
XG6 mid6  selb6 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fuse 7
XA7 ncom  sel7  mid7 vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XB7 mid7  sel7  fuse7 vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.59p ad=3.06p ps=29.04u pd=19.36u
XG7 mid7  selb7 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* calibration input
XA8 ncom  sel8  mid8 vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XB8 mid8  sel8  rcal  vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.59p ad=3.06p ps=29.04u pd=19.36u
XG8 mid8  selb8 vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* equal to Rref by geometry
XRcal1 rcal    cal_mid vss rppd w=3.25u l=49.92u b=0
XRcal2 cal_mid vss     vss rppd w=3.25u l=49.92u b=0

* end dummies of the resistor array
XRd1 vss vss vss rppd w=3.25u l=49.92u b=0
XRd2 vss vss vss rppd w=3.25u l=49.92u b=0

.ends front

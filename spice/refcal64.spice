* etfuse64 reference and calibration legs
.subckt refcal64 ncom nref pre csel8 cselb8 csel9 cselb9 csel10 cselb10 vmax vqps vdd vss

* reference: Sd, Mi and Mr copies around Rref
* Mr and Mp copies, and Cp and Cr (three and a half cells' off Mp and Mr), follow
* the cell's sizes: 160u/0.6u and 56u/0.65u; the Mp copies have their sources on vdd, as the
* cells' program return is in reads
* Sd: etfuse's on T-switch, 9u and 72u halves, so nref drops what a selected Sc drops
XSdA nref vdd dmid vss sg13_lv_nmos w=9u l=0.13u ng=2
XSdB dmid vdd rd_ref vss sg13_lv_nmos w=72u l=0.13u ng=16
XSdG dmid vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Mi copy 240u/0.6u and Mr copy 56u/0.65u, the column's and the cell's sizes, gates on vdd
XMiR rd_ref vdd bl_ref vss sg13_hv_nmos w=240u l=0.6u ng=24
* Rref: two of Rcal's 2.5u x 38.4u strips, so it matches leg 8
XRref1 bl_ref ref_mid vss rppd w=2.5u l=38.4u b=0
XRref2 ref_mid f_ref vss rppd w=2.5u l=38.4u b=0
XMrR f_ref vdd vss vss sg13_hv_nmos w=56u l=0.65u ng=4

* first halves of the ten off switches on ncom, 9u each as in Sc
XL0 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2
XL1 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2
XL2 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2
XL3 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2
XL4 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2
XL5 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2
XL6 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2
XL7 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2
XL8 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2
XL9 nref vss vss vss sg13_lv_nmos w=9u l=0.13u ng=2

* input clamps, each gated by the other input; 2u, as in etfuse's front end
XCcom vss nref ncom vdd sg13_lv_pmos w=2u l=0.13u ng=1
XCref vss ncom nref vdd sg13_lv_pmos w=2u l=0.13u ng=1

* input equaliser
* A column's bl starts each read from vss, and after an intact fuse so does ncom's side: the
* next fuse then had 100 ns to charge about 3.4 pF through its link, and one 6 mV above the
* threshold lost 4.8 mV of it at slow_hot. Tied to nref for the first half-cycle, ncom starts
* each read level with nref and takes charge from nref's side as well. 2u/0.13u ties them to
* within 0.15 mV in the 50 ns at slow_hot after an intact neighbour.
XEq ncom pre nref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* blown-read clamps, gate at vss and well on the source
* A 50 kohm fuse took ncom to 0.8 V, and the read after it came out 2 mV late with the
* equaliser. 4u/0.3u holds ncom near 0.5 V (0.56 V at slow_cold), and the read after comes
* out 0.55 mV late at most; 2u/0.5u left 1.4 mV. nref has the same device, so both inputs
* carry the same leakage.
XKc vss vss ncom ncom sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XKr vss vss nref nref sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* leg 8: Rcal, normal reads
* each leg: Sc's halves, Mi and Mr at the column's and cell's sizes; Pc (1000u/1u, gate and
* source on vqps, well on vmax) and the 8u/1u pull-down, off, copy the selected column's leakage
* into bl; Cp and Cr are three and a half cells' off Mp and Mr, half of the column's other seven
* cells; the mean read path's wire sits between bl and the leg's resistor
XA8 ncom csel8 mid8 vss sg13_lv_nmos w=9u l=0.13u ng=2
XB8 mid8 csel8 rd8 vss sg13_lv_nmos w=72u l=0.13u ng=16
XG8 mid8 cselb8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi8 rd8 vdd bl8 vss sg13_hv_nmos w=240u l=0.6u ng=24
XPc8 bl8 vqps vqps vmax sg13_hv_pmos w=1000u l=1u ng=100
XPd8 bl8 vss vss vss sg13_hv_nmos w=8u l=1u ng=1
XCp8 bl8 vss vdd vss sg13_hv_nmos w=560u l=0.6u ng=56
XCr8 bl8 vss vss vss sg13_hv_nmos w=196u l=0.65u ng=7
Xw8 bl8 w8 legwire
XRc8a w8 c8a vss rppd w=2.5u l=38.4u b=0
XRc8b c8a f8 vss rppd w=2.5u l=38.4u b=0
XMp8 f8 vss vdd vss sg13_hv_nmos w=160u l=0.6u ng=16
XMr8 f8 vdd vss vss sg13_hv_nmos w=56u l=0.65u ng=4

* leg 9: 2 Rcal, high threshold at 10 uA
XA9 ncom csel9 mid9 vss sg13_lv_nmos w=9u l=0.13u ng=2
XB9 mid9 csel9 rd9 vss sg13_lv_nmos w=72u l=0.13u ng=16
XG9 mid9 cselb9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi9 rd9 vdd bl9 vss sg13_hv_nmos w=240u l=0.6u ng=24
XPc9 bl9 vqps vqps vmax sg13_hv_pmos w=1000u l=1u ng=100
XPd9 bl9 vss vss vss sg13_hv_nmos w=8u l=1u ng=1
XCp9 bl9 vss vdd vss sg13_hv_nmos w=560u l=0.6u ng=56
XCr9 bl9 vss vss vss sg13_hv_nmos w=196u l=0.65u ng=7
Xw9 bl9 w9 legwire
XRc9a w9 c9a vss rppd w=2.5u l=38.4u b=0
XRc9b c9a c9b vss rppd w=2.5u l=38.4u b=0
XRc9c c9b c9c vss rppd w=2.5u l=38.4u b=0
XRc9d c9c f9 vss rppd w=2.5u l=38.4u b=0
XMp9 f9 vss vdd vss sg13_hv_nmos w=160u l=0.6u ng=16
XMr9 f9 vdd vss vss sg13_hv_nmos w=56u l=0.65u ng=4

* leg 10: Rcal/2, low threshold at 40 uA
XA10 ncom csel10 mid10 vss sg13_lv_nmos w=9u l=0.13u ng=2
XB10 mid10 csel10 rd10 vss sg13_lv_nmos w=72u l=0.13u ng=16
XG10 mid10 cselb10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi10 rd10 vdd bl10 vss sg13_hv_nmos w=240u l=0.6u ng=24
XPc10 bl10 vqps vqps vmax sg13_hv_pmos w=1000u l=1u ng=100
XPd10 bl10 vss vss vss sg13_hv_nmos w=8u l=1u ng=1
XCp10 bl10 vss vdd vss sg13_hv_nmos w=560u l=0.6u ng=56
XCr10 bl10 vss vss vss sg13_hv_nmos w=196u l=0.65u ng=7
Xw10 bl10 w10 legwire
XRc10a w10 c10a vss rppd w=2.5u l=38.4u b=0
XRc10b c10a f10 vss rppd w=2.5u l=38.4u b=0
XRc10c w10 c10c vss rppd w=2.5u l=38.4u b=0
XRc10d c10c f10 vss rppd w=2.5u l=38.4u b=0
XMp10 f10 vss vdd vss sg13_hv_nmos w=160u l=0.6u ng=16
XMr10 f10 vdd vss vss sg13_hv_nmos w=56u l=0.65u ng=4
.ends refcal64

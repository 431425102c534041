* etfuse trim DAC: binary units steered between out and diode
.subckt dac code0 code1 code2 code3 code4 codeb0 codeb1 codeb2 codeb3 codeb4 round roundb out diode pbias vdd vss

* unit sources, 0.5u/16u on the mirror gate at about 0.18 uA; bit k is one device of 2^k unit fingers
* step s = 2 Iu / gm1, about 1.2 mV at slow_cold and 1.75 mV at fast_hot
XMu0 n0 pbias vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMu1 n1 pbias vdd vdd sg13_lv_pmos w=1u l=16u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XMu2 n2 pbias vdd vdd sg13_lv_pmos w=2u l=16u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
XMu3 n3 pbias vdd vdd sg13_lv_pmos w=4u l=16u ng=8 as=1.36p ad=1.36p ps=13.4u pd=13.4u
XMu4 n4 pbias vdd vdd sg13_lv_pmos w=8u l=16u ng=16 as=2.72p ad=2.72p ps=26.9u pd=26.9u
* fixed unit on diode makes code 16 the zero point
XMuf diode pbias vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* rounding unit: diode during calibration, dump otherwise
XMur nr pbias vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* steering switches: NMOS, because out and diode sit near 0.2 to 0.45 V
* minimum size keeps the charge kicked into out small
XMo0 n0 code0  out   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb0 n0 codeb0 diode vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo1 n1 code1  out   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1 n1 codeb1 diode vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo2 n2 code2  out   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2 n2 codeb2 diode vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo3 n3 code3  out   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb3 n3 codeb3 diode vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo4 n4 code4  out   vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MSB carries 2.7 uA, so twice as wide
XMb4 n4 codeb4 diode vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMro nr round  diode vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrd nr roundb vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
Cw0 n0 vss 2f
Cw1 n1 vss 2f
Cw2 n2 vss 3f
Cw3 n3 vss 4f
Cw4 n4 vss 6f
Cw5 nr vss 2f
Cw6 out vss 10f
Cw7 diode vss 10f
.ends dac

* fuse cell: link from bl, program and read devices to vss
.subckt fusecell bl wlp wlr vss src r_blown=50k blown=0 r_shift=0
Xfuse bl f efuse r_blown={r_blown} blown={blown} r_shift={r_shift}

* 160u/0.6u: with Pc in triode, 11 mA through 200 ohm and its wires at ss, 125 C, vqps
* 3.0 V; the gate runs to vqps, at most 3.3 V, with the rated length. Its source is the
* program return, which sits at vdd in reads: with the source at vss an off Mp leaks 1.7 nA
* at fast_hot from an intact cell's f, and seven of them moved the threshold 0.12 mV
XMp f wlp src vss sg13_hv_nmos w=160u l=0.6u ng=16 as=30.6p ad=27.2p ps=196.1u pd=165.4u

* 56u/0.65u: 3.7 mV at 20 uA, gate 1.08 V, slow_cold, with 0.55 times the off
* current of 40u/0.45u
XMr f wlr vss vss sg13_hv_nmos w=56u l=0.65u ng=4 as=14.28p ad=9.52p ps=86.04u pd=57.36u
.ends fusecell

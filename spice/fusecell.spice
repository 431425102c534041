* fuse cell: link from bl, program and read devices to vss
.subckt fusecell bl wlp wlr vss r_blown=50k blown=0
Xfuse bl f efuse r_blown={r_blown} blown={blown}

* 80u/0.65u: 11.6 mA through a 145 ohm link at slow_hot with vqps 3.0 V, and a
* third of the off current that 80u/0.45u leaks from an intact cell's f at bl's level
XMp f wlp vss vss sg13_hv_nmos w=80u l=0.65u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u

* 56u/0.65u: 3.7 mV at 20 uA, gate 1.08 V, slow_cold, with 0.55 times the off
* current of 40u/0.45u
XMr f wlr vss vss sg13_hv_nmos w=56u l=0.65u ng=4 as=14.28p ad=9.52p ps=86.04u pd=57.36u
.ends fusecell

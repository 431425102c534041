* fuse cell: link from bl, program and read devices to vss
.subckt fusecell bl wlp wlr vss r_blown=50k blown=0
Xfuse bl f efuse r_blown={r_blown} blown={blown}

* 80u: 12 mA through a 145 ohm link at slow_hot with vqps 3.0 V
XMp f wlp vss vss sg13_hv_nmos w=80u l=0.45u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u

* 40u: 3 mV at 20 uA, gate 1.08 V, slow_cold
XMr f wlr vss vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
.ends fusecell

* Supply header of the controller's sequencer, off while sleep is high
.subckt etfuse_ctrl_header vddv sleep vdd
* A thick-oxide PMOS, because a 1.2 V one of the same width leaks about 100 times more
* at fast_hot (119 nA against 1.0 nA for 10u, from an op point). Ten fingers of 10u/0.4u.
XMheader vddv sleep vdd vdd sg13_hv_pmos w=100u l=0.4u ng=10 ad=17e-12 as=20.4e-12 pd=103.4e-6 ps=124.1e-6 m=1
.ends etfuse_ctrl_header

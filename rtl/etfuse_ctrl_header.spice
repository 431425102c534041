* Supply header of the controller's sequencer, off while sleep is high
.subckt etfuse_ctrl_header vddv sleep vdd
* A thick-oxide PMOS, because a 1.2 V one of the same width leaks about 100 times more
* at fast_hot (119 nA against 1.0 nA for 10u, from an op point). Forty fingers of 10u/0.4u:
* at 100u the first clock edges after reset drew 1.7 mA at fast_hot and pulled the
* virtual supply 236 mV down.
XMheader vddv sleep vdd vdd sg13_hv_pmos w=400u l=0.4u ng=40 ad=68e-12 as=71.4e-12 pd=413.6e-6 ps=434.3e-6 m=1
.ends etfuse_ctrl_header

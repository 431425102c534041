# etfuse64_ctrl constraints

# clock
create_clock -name clk -period 100 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# uncertainty
set_clock_uncertainty -setup 0.2 [get_clocks clk] ;# bench edges through a bridge and a kit buffer
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set analog_outputs [get_ports {csel[*] code[*] round eq cmp_en imode[*] wlr[*] wlp[*] col_prog[*]}]
set bench_outputs [get_ports {valid cal_err data[*] pd_a prog_done prog_ok}]
set bench_inputs [get_ports {rst_n pd trim_ovr trim_in[*] prog_en prog_go addr[*] margin[*]}]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 $analog_outputs ;# a kit buffer and inverter and 5 fF of route
set_load 0.020 $bench_outputs  ;# a longer route to the block's pins

# reference at the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Every delay below counts from the rising edge, where the strobe fires. The
# sequencer launches on the falling edge, so an output of it has half a period
# to the next rising edge, and q has half a period from the strobe to the
# falling edge that samples it.

# decision from the latch
set_input_delay {*}$outside -max 10 [get_ports q] ;# the latch decides a few ns after the strobe, and we allow twice that
set_input_delay {*}$outside -min 0 [get_ports q]  ;# q never moves before the strobe

# switches, row lines, DAC and strobe enable
set_output_delay {*}$outside -max 45 $analog_outputs ;# settled 5 ns after the falling edge, which leaves the fuse node 95 of its 100 ns and the preamp 45 of its 50 ns
set_output_delay {*}$outside -min 0 $analog_outputs  ;# only the clock gate holds after the rising edge, and for well under a ns

# bench pins
set_input_delay {*}$outside -max 20 $bench_inputs ;# slow sources, synchronised here (rst_n, pd, prog_go) or held while sampled (trim_ovr, trim_in, prog_en, margin, addr)
set_input_delay {*}$outside -min 0 $bench_inputs
set_output_delay {*}$outside -max 20 $bench_outputs ;# read once valid or prog_done is high, and pd_a is followed by the bias over microseconds
set_output_delay {*}$outside -min 0 $bench_outputs

* etfuse top: analog read path, controller and the kit cells between them
.subckt etfuse vdd vss ibias clk rst_n pd trim_ovr trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 margin0 margin1 fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 data0 data1 data2 data3 data4 data5 data6 data7 trim0 trim1 trim2 trim3 trim4 valid cal_err

* controller
* d_cosim binds the first node of a vector to its most significant bit
Actrl [clk_d rst_n_d q_d pd_d trim_ovr_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d margin1_d margin0_d]
+ [sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d code4_d code3_d code2_d code1_d code0_d round_d cmp_en_d eq_d pd_a_d imode1_d imode0_d valid_d cal_err_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d] etfuse_ctrl
* outputs 200 ps after an input event; with the 1 ns default the transient stalled
* at clock edges in mismatch runs at slow_cold
.model etfuse_ctrl d_cosim simulation="$ROOT/build/cosim/etfuse_cosim.so" delay=200p

* bridges, edges and delays set explicitly
.model etfuse_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model etfuse_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=150p t_fall=150p
Ain [clk_i rst_n q_i pd trim_ovr trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 margin1 margin0]
+ [clk_d rst_n_d q_d pd_d trim_ovr_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d margin1_d margin0_d] etfuse_adc
Aout [sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d code4_d code3_d code2_d code1_d code0_d]
+ [sel8_a sel7_a sel6_a sel5_a sel4_a sel3_a sel2_a sel1_a sel0_a code4_a code3_a code2_a code1_a code0_a] etfuse_dac
Aflag [round_d cmp_en_d eq_d pd_a_d imode1_d imode0_d valid_d cal_err_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d]
+ [round_a cmp_en_a eq_a pd_a_a imode1_a imode0_a valid cal_err data7 data6 data5 data4 data3 data2 data1 data0] etfuse_dac
* trim pins carry the held code
Atrim [code4_d code3_d code2_d code1_d code0_d] [trim4 trim3 trim2 trim1 trim0] etfuse_dac

* clock and decision buffers
* The clock is held high while pd and pd_a are both asserted, so the clock gate and the
* controller stop in power-down. pd_a rises just after a rising edge, so the clock is caught
* high. pd falling lets the clock through again at once, and if that happens late in a low
* phase of the bench clock the controller sees a low pulse of a fraction of a ns. That is
* harmless, because pd_a is only ever high in the done phase, where every register holds its
* own value and the clock gate's enable is low.
Xib_clk clk_i pd pd_a_a clk vdd vss sg13g2_a21o_1
Xib_q q_i q vdd vss sg13g2_buf_1

* mux selects
* The first inverter gives the shunt's drive and the second the halves', so a newly
* selected shunt opens before its halves close. On the way out the shunt closes one gate
* delay (0.2 to 0.27 ns) before the halves open, and for that time the shunt ties ncom to
* vss through the first half. The error it leaves at the next strobe, 150 ns later, was
* under 21 uV in the hand-overs of the plan review (100 ohm, 8 kohm and 10 Mohm fuses at
* three corners).
Xselb0 selb0 sel0_a vdd vss sg13g2_inv_1
Xsel0 sel0 selb0 vdd vss sg13g2_inv_1
Xselb1 selb1 sel1_a vdd vss sg13g2_inv_1
Xsel1 sel1 selb1 vdd vss sg13g2_inv_1
Xselb2 selb2 sel2_a vdd vss sg13g2_inv_1
Xsel2 sel2 selb2 vdd vss sg13g2_inv_1
Xselb3 selb3 sel3_a vdd vss sg13g2_inv_1
Xsel3 sel3 selb3 vdd vss sg13g2_inv_1
Xselb4 selb4 sel4_a vdd vss sg13g2_inv_1
Xsel4 sel4 selb4 vdd vss sg13g2_inv_1
Xselb5 selb5 sel5_a vdd vss sg13g2_inv_1
Xsel5 sel5 selb5 vdd vss sg13g2_inv_1
Xselb6 selb6 sel6_a vdd vss sg13g2_inv_1
Xsel6 sel6 selb6 vdd vss sg13g2_inv_1
Xselb7 selb7 sel7_a vdd vss sg13g2_inv_1
Xsel7 sel7 selb7 vdd vss sg13g2_inv_1
Xselb8 selb8 sel8_a vdd vss sg13g2_inv_1
Xsel8 sel8 selb8 vdd vss sg13g2_inv_1

* trim code, true and complement
Xcode0 code0 code0_a vdd vss sg13g2_buf_1
Xcodeb0 codeb0 code0_a vdd vss sg13g2_inv_1
Xcode1 code1 code1_a vdd vss sg13g2_buf_1
Xcodeb1 codeb1 code1_a vdd vss sg13g2_inv_1
Xcode2 code2 code2_a vdd vss sg13g2_buf_1
Xcodeb2 codeb2 code2_a vdd vss sg13g2_inv_1
Xcode3 code3 code3_a vdd vss sg13g2_buf_1
Xcodeb3 codeb3 code3_a vdd vss sg13g2_inv_1
Xcode4 code4 code4_a vdd vss sg13g2_buf_1
Xcodeb4 codeb4 code4_a vdd vss sg13g2_inv_1
Xround round round_a vdd vss sg13g2_buf_1
Xroundb roundb round_a vdd vss sg13g2_inv_1

* strobe: the clock gate passes one rising edge a step, the inverter drives the latch tail
Xgate strobe clk_i cmp_en_a vdd vss sg13g2_lgcp_1
Xstrobeb clkb strobe vdd vss sg13g2_inv_1

* equaliser drive
Xeq eq eq_a vdd vss sg13g2_buf_1

* power-down
Xpd pd_an pd_a_a vdd vss sg13g2_buf_1
Xpdb pdb pd_a_a vdd vss sg13g2_inv_1

* margin mode: fuse-branch steering, true and complement
Ximode0 imode0 imode0_a vdd vss sg13g2_buf_1
Ximodeb0 imode0b imode0_a vdd vss sg13g2_inv_1
Ximodeb1 imode1b imode1_a vdd vss sg13g2_inv_1

* analog path
Xbias ibias nref ncom vtail pbias pd_an pdb imode0 imode0b imode1b vdd vss bias
Xfront ncom nref fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vdd vss front
Xcore ncom nref out diode vtail pbias code0 code1 code2 code3 code4 codeb0 codeb1 codeb2 codeb3 codeb4 round roundb clkb eq q qb vdd vss core

* wire loads between blocks
Cw_ncom ncom vss 20f
Cw_nref nref vss 20f
Cw_vtail vtail vss 10f
Cw_pbias pbias vss 20f
Cw_clkb clkb vss 5f
Cw_eq eq vss 5f
Cw_strobe strobe vss 5f
Cw_q q vss 3f
Cw_sel0 sel0 vss 5f
Cw_sel1 sel1 vss 5f
Cw_sel2 sel2 vss 5f
Cw_sel3 sel3 vss 5f
Cw_sel4 sel4 vss 5f
Cw_sel5 sel5 vss 5f
Cw_sel6 sel6 vss 5f
Cw_sel7 sel7 vss 5f
Cw_sel8 sel8 vss 5f
Cw_selb0 selb0 vss 3f
Cw_selb1 selb1 vss 3f
Cw_selb2 selb2 vss 3f
Cw_selb3 selb3 vss 3f
Cw_selb4 selb4 vss 3f
Cw_selb5 selb5 vss 3f
Cw_selb6 selb6 vss 3f
Cw_selb7 selb7 vss 3f
Cw_selb8 selb8 vss 3f
Cw_code0 code0 vss 4f
Cw_code1 code1 vss 4f
Cw_code2 code2 vss 4f
Cw_code3 code3 vss 4f
Cw_code4 code4 vss 4f
Cw_codeb0 codeb0 vss 4f
Cw_codeb1 codeb1 vss 4f
Cw_codeb2 codeb2 vss 4f
Cw_codeb3 codeb3 vss 4f
Cw_codeb4 codeb4 vss 4f
Cw_round round vss 3f
Cw_roundb roundb vss 3f
Cw_pd_an pd_an vss 5f
Cw_pdb pdb vss 5f
Cw_imode0 imode0 vss 5f
Cw_imode0b imode0b vss 5f
Cw_imode1b imode1b vss 5f
.ends etfuse

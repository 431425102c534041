* etfuse64 top: fuse array, reference, etfuse's bias and core, controller and the kit cells between them
.subckt etfuse64 vdd vss vqps ibias clk rst_n pd trim_ovr trim_in0 trim_in1 trim_in2 trim_in3
+ trim_in4 prog_en prog_go addr0 addr1 addr2 addr3 addr4 addr5 margin0 margin1 data0 data1 data2
+ data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 data16 data17
+ data18 data19 data20 data21 data22 data23 data24 data25 data26 data27 data28 data29 data30 data31
+ data32 data33 data34 data35 data36 data37 data38 data39 data40 data41 data42 data43 data44 data45
+ data46 data47 data48 data49 data50 data51 data52 data53 data54 data55 data56 data57 data58 data59
+ data60 data61 data62 data63 trim0 trim1 trim2 trim3 trim4 valid cal_err prog_done prog_ok
+ rb0=50k rb1=50k rb2=50k rb3=50k rb4=50k rb5=50k rb6=50k rb7=50k rb8=50k rb9=50k rb10=50k rb11=50k
+ rb12=50k rb13=50k rb14=50k rb15=50k rb16=50k rb17=50k rb18=50k rb19=50k rb20=50k rb21=50k rb22=50k
+ rb23=50k rb24=50k rb25=50k rb26=50k rb27=50k rb28=50k rb29=50k rb30=50k rb31=50k rb32=50k rb33=50k
+ rb34=50k rb35=50k rb36=50k rb37=50k rb38=50k rb39=50k rb40=50k rb41=50k rb42=50k rb43=50k rb44=50k
+ rb45=50k rb46=50k rb47=50k rb48=50k rb49=50k rb50=50k rb51=50k rb52=50k rb53=50k rb54=50k rb55=50k
+ rb56=50k rb57=50k rb58=50k rb59=50k rb60=50k rb61=50k rb62=50k rb63=50k pb0=0 pb1=0 pb2=0 pb3=0
+ pb4=0 pb5=0 pb6=0 pb7=0 pb8=0 pb9=0 pb10=0 pb11=0 pb12=0 pb13=0 pb14=0 pb15=0 pb16=0 pb17=0 pb18=0
+ pb19=0 pb20=0 pb21=0 pb22=0 pb23=0 pb24=0 pb25=0 pb26=0 pb27=0 pb28=0 pb29=0 pb30=0 pb31=0 pb32=0
+ pb33=0 pb34=0 pb35=0 pb36=0 pb37=0 pb38=0 pb39=0 pb40=0 pb41=0 pb42=0 pb43=0 pb44=0 pb45=0 pb46=0
+ pb47=0 pb48=0 pb49=0 pb50=0 pb51=0 pb52=0 pb53=0 pb54=0 pb55=0 pb56=0 pb57=0 pb58=0 pb59=0 pb60=0
+ pb61=0 pb62=0 pb63=0

* controller
* d_cosim binds the first node of a vector to its most significant bit
Actrl [ clk_d rst_n_d q_d pd_d trim_ovr_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d
+ prog_en_d prog_go_d addr5_d addr4_d addr3_d addr2_d addr1_d addr0_d margin1_d margin0_d ]
+ [ wlr7_d wlr6_d wlr5_d wlr4_d wlr3_d wlr2_d wlr1_d wlr0_d wlp7_d wlp6_d wlp5_d wlp4_d wlp3_d
+ wlp2_d wlp1_d wlp0_d colp7_d colp6_d colp5_d colp4_d colp3_d colp2_d colp1_d colp0_d csel10_d
+ csel9_d csel8_d csel7_d csel6_d csel5_d csel4_d csel3_d csel2_d csel1_d csel0_d code4_d code3_d
+ code2_d code1_d code0_d round_d cmp_en_d eq_d pd_a_d imode1_d imode0_d valid_d cal_err_d
+ prog_done_d prog_ok_d data63_d data62_d data61_d data60_d data59_d data58_d data57_d data56_d
+ data55_d data54_d data53_d data52_d data51_d data50_d data49_d data48_d data47_d data46_d data45_d
+ data44_d data43_d data42_d data41_d data40_d data39_d data38_d data37_d data36_d data35_d data34_d
+ data33_d data32_d data31_d data30_d data29_d data28_d data27_d data26_d data25_d data24_d data23_d
+ data22_d data21_d data20_d data19_d data18_d data17_d data16_d data15_d data14_d data13_d data12_d
+ data11_d data10_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ ] etfuse64_ctrl
.model etfuse64_ctrl d_cosim simulation="$ROOT/build/cosim/etfuse64_cosim.so" delay=200p

* bridges
.model etfuse64_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model etfuse64_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=150p t_fall=150p
Ain [ clk_i rst_n q_i pd trim_ovr trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 prog_en prog_go addr5
+ addr4 addr3 addr2 addr1 addr0 margin1 margin0 ]
+ [ clk_d rst_n_d q_d pd_d trim_ovr_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d
+ prog_en_d prog_go_d addr5_d addr4_d addr3_d addr2_d addr1_d addr0_d margin1_d margin0_d ]
+ etfuse64_adc
Asel [ csel10_d csel9_d csel8_d csel7_d csel6_d csel5_d csel4_d csel3_d csel2_d csel1_d csel0_d
+ code4_d code3_d code2_d code1_d code0_d ]
+ [ csel10_a csel9_a csel8_a csel7_a csel6_a csel5_a csel4_a csel3_a csel2_a csel1_a csel0_a code4_a
+ code3_a code2_a code1_a code0_a ] etfuse64_dac
Arow [ wlr7_d wlr6_d wlr5_d wlr4_d wlr3_d wlr2_d wlr1_d wlr0_d wlp7_d wlp6_d wlp5_d wlp4_d wlp3_d
+ wlp2_d wlp1_d wlp0_d colp7_d colp6_d colp5_d colp4_d colp3_d colp2_d colp1_d colp0_d ]
+ [ wlr_a7 wlr_a6 wlr_a5 wlr_a4 wlr_a3 wlr_a2 wlr_a1 wlr_a0 wlp_a7 wlp_a6 wlp_a5 wlp_a4
+ wlp_a3 wlp_a2 wlp_a1 wlp_a0 colp_a7 colp_a6 colp_a5 colp_a4 colp_a3 colp_a2 colp_a1
+ colp_a0 ] etfuse64_dac
Aflag [ round_d cmp_en_d eq_d pd_a_d imode1_d imode0_d valid_d cal_err_d prog_done_d prog_ok_d
+ data63_d data62_d data61_d data60_d data59_d data58_d data57_d data56_d data55_d data54_d data53_d
+ data52_d data51_d data50_d data49_d data48_d data47_d data46_d data45_d data44_d data43_d data42_d
+ data41_d data40_d data39_d data38_d data37_d data36_d data35_d data34_d data33_d data32_d data31_d
+ data30_d data29_d data28_d data27_d data26_d data25_d data24_d data23_d data22_d data21_d data20_d
+ data19_d data18_d data17_d data16_d data15_d data14_d data13_d data12_d data11_d data10_d data9_d
+ data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d ]
+ [ round_a cmp_en_a eq_a pd_a_a imode1_a imode0_a valid cal_err prog_done prog_ok data63 data62
+ data61 data60 data59 data58 data57 data56 data55 data54 data53 data52 data51 data50 data49 data48
+ data47 data46 data45 data44 data43 data42 data41 data40 data39 data38 data37 data36 data35 data34
+ data33 data32 data31 data30 data29 data28 data27 data26 data25 data24 data23 data22 data21 data20
+ data19 data18 data17 data16 data15 data14 data13 data12 data11 data10 data9 data8 data7 data6
+ data5 data4 data3 data2 data1 data0 ] etfuse64_dac
* trim pins carry the held code
Atrim [code4_d code3_d code2_d code1_d code0_d] [trim4 trim3 trim2 trim1 trim0] etfuse64_dac

* clock and decision buffers
* The clock is held high while pd and pd_a are both asserted, as in etfuse.
Xib_clk clk_i pd pd_a_a clk vdd vss sg13g2_a21o_1
Xib_q q_i q vdd vss sg13g2_buf_1

* row and program lines through kit cells, as every other output
Xbwlr0 wlr_in0 wlr_a0 vdd vss sg13g2_buf_1
Xbwlr1 wlr_in1 wlr_a1 vdd vss sg13g2_buf_1
Xbwlr2 wlr_in2 wlr_a2 vdd vss sg13g2_buf_1
Xbwlr3 wlr_in3 wlr_a3 vdd vss sg13g2_buf_1
Xbwlr4 wlr_in4 wlr_a4 vdd vss sg13g2_buf_1
Xbwlr5 wlr_in5 wlr_a5 vdd vss sg13g2_buf_1
Xbwlr6 wlr_in6 wlr_a6 vdd vss sg13g2_buf_1
Xbwlr7 wlr_in7 wlr_a7 vdd vss sg13g2_buf_1
Xbwlp0 wlp_in0 wlp_a0 vdd vss sg13g2_buf_1
Xbwlp1 wlp_in1 wlp_a1 vdd vss sg13g2_buf_1
Xbwlp2 wlp_in2 wlp_a2 vdd vss sg13g2_buf_1
Xbwlp3 wlp_in3 wlp_a3 vdd vss sg13g2_buf_1
Xbwlp4 wlp_in4 wlp_a4 vdd vss sg13g2_buf_1
Xbwlp5 wlp_in5 wlp_a5 vdd vss sg13g2_buf_1
Xbwlp6 wlp_in6 wlp_a6 vdd vss sg13g2_buf_1
Xbwlp7 wlp_in7 wlp_a7 vdd vss sg13g2_buf_1
Xbcolp0 colp_in0 colp_a0 vdd vss sg13g2_buf_1
Xbcolp1 colp_in1 colp_a1 vdd vss sg13g2_buf_1
Xbcolp2 colp_in2 colp_a2 vdd vss sg13g2_buf_1
Xbcolp3 colp_in3 colp_a3 vdd vss sg13g2_buf_1
Xbcolp4 colp_in4 colp_a4 vdd vss sg13g2_buf_1
Xbcolp5 colp_in5 colp_a5 vdd vss sg13g2_buf_1
Xbcolp6 colp_in6 colp_a6 vdd vss sg13g2_buf_1
Xbcolp7 colp_in7 colp_a7 vdd vss sg13g2_buf_1

* column and leg selects, the shunt's drive first
Xcselb0 cselb0 csel0_a vdd vss sg13g2_inv_1
Xcsel0 csel0 cselb0 vdd vss sg13g2_inv_1
Xcselb1 cselb1 csel1_a vdd vss sg13g2_inv_1
Xcsel1 csel1 cselb1 vdd vss sg13g2_inv_1
Xcselb2 cselb2 csel2_a vdd vss sg13g2_inv_1
Xcsel2 csel2 cselb2 vdd vss sg13g2_inv_1
Xcselb3 cselb3 csel3_a vdd vss sg13g2_inv_1
Xcsel3 csel3 cselb3 vdd vss sg13g2_inv_1
Xcselb4 cselb4 csel4_a vdd vss sg13g2_inv_1
Xcsel4 csel4 cselb4 vdd vss sg13g2_inv_1
Xcselb5 cselb5 csel5_a vdd vss sg13g2_inv_1
Xcsel5 csel5 cselb5 vdd vss sg13g2_inv_1
Xcselb6 cselb6 csel6_a vdd vss sg13g2_inv_1
Xcsel6 csel6 cselb6 vdd vss sg13g2_inv_1
Xcselb7 cselb7 csel7_a vdd vss sg13g2_inv_1
Xcsel7 csel7 cselb7 vdd vss sg13g2_inv_1
Xcselb8 cselb8 csel8_a vdd vss sg13g2_inv_1
Xcsel8 csel8 cselb8 vdd vss sg13g2_inv_1
Xcselb9 cselb9 csel9_a vdd vss sg13g2_inv_1
Xcsel9 csel9 cselb9 vdd vss sg13g2_inv_1
Xcselb10 cselb10 csel10_a vdd vss sg13g2_inv_1
Xcsel10 csel10 cselb10 vdd vss sg13g2_inv_1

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

* strobe
Xgate strobe clk_i cmp_en_a vdd vss sg13g2_lgcp_1
Xstrobeb clkb strobe vdd vss sg13g2_inv_1

* input equaliser drive, high from each step's falling edge to the next rising edge
* cmp_en is taken on the rising edge, half a cycle away from its own changes: gated on the falling
* edge, at which cmp_en itself changes, the drive had no hold time. The flop and the gate share
* clk_i, so the gate's clock input rises, and holds pre low, before the flop's output falls at
* the strobe.
Xpres pre_s pre_sn clk_i cmp_en_a rst_n vdd vss sg13g2_dfrbp_1
Xpre pre clk_i pre_sn vdd vss sg13g2_nor2_1

* equaliser, power-down and margin-mode drives
Xeq eq eq_a vdd vss sg13g2_buf_1
Xpd pd_an pd_a_a vdd vss sg13g2_buf_1
Xpdb pdb pd_a_a vdd vss sg13g2_inv_1
Ximode0 imode0 imode0_a vdd vss sg13g2_buf_1
Ximodeb0 imode0b imode0_a vdd vss sg13g2_inv_1
Ximodeb1 imode1b imode1_a vdd vss sg13g2_inv_1

* analog path
Xwell vdd vqps vmax wellswitch
Xarray ncom wlr_in0 wlr_in1 wlr_in2 wlr_in3 wlr_in4 wlr_in5 wlr_in6 wlr_in7 wlp_in0 wlp_in1 wlp_in2
+ wlp_in3 wlp_in4 wlp_in5 wlp_in6 wlp_in7 colp_in0 colp_in1 colp_in2 colp_in3 colp_in4 colp_in5
+ colp_in6 colp_in7 csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 cselb0 cselb1 cselb2 cselb3
+ cselb4 cselb5 cselb6 cselb7 pbias vmax vqps vdd vss array64 rb0={rb0} rb1={rb1} rb2={rb2} rb3={rb3}
+ rb4={rb4} rb5={rb5} rb6={rb6} rb7={rb7} rb8={rb8} rb9={rb9} rb10={rb10} rb11={rb11} rb12={rb12}
+ rb13={rb13} rb14={rb14} rb15={rb15} rb16={rb16} rb17={rb17} rb18={rb18} rb19={rb19} rb20={rb20}
+ rb21={rb21} rb22={rb22} rb23={rb23} rb24={rb24} rb25={rb25} rb26={rb26} rb27={rb27} rb28={rb28}
+ rb29={rb29} rb30={rb30} rb31={rb31} rb32={rb32} rb33={rb33} rb34={rb34} rb35={rb35} rb36={rb36}
+ rb37={rb37} rb38={rb38} rb39={rb39} rb40={rb40} rb41={rb41} rb42={rb42} rb43={rb43} rb44={rb44}
+ rb45={rb45} rb46={rb46} rb47={rb47} rb48={rb48} rb49={rb49} rb50={rb50} rb51={rb51} rb52={rb52}
+ rb53={rb53} rb54={rb54} rb55={rb55} rb56={rb56} rb57={rb57} rb58={rb58} rb59={rb59} rb60={rb60}
+ rb61={rb61} rb62={rb62} rb63={rb63} pb0={pb0} pb1={pb1} pb2={pb2} pb3={pb3} pb4={pb4} pb5={pb5}
+ pb6={pb6} pb7={pb7} pb8={pb8} pb9={pb9} pb10={pb10} pb11={pb11} pb12={pb12} pb13={pb13}
+ pb14={pb14} pb15={pb15} pb16={pb16} pb17={pb17} pb18={pb18} pb19={pb19} pb20={pb20} pb21={pb21}
+ pb22={pb22} pb23={pb23} pb24={pb24} pb25={pb25} pb26={pb26} pb27={pb27} pb28={pb28} pb29={pb29}
+ pb30={pb30} pb31={pb31} pb32={pb32} pb33={pb33} pb34={pb34} pb35={pb35} pb36={pb36} pb37={pb37}
+ pb38={pb38} pb39={pb39} pb40={pb40} pb41={pb41} pb42={pb42} pb43={pb43} pb44={pb44} pb45={pb45}
+ pb46={pb46} pb47={pb47} pb48={pb48} pb49={pb49} pb50={pb50} pb51={pb51} pb52={pb52} pb53={pb53}
+ pb54={pb54} pb55={pb55} pb56={pb56} pb57={pb57} pb58={pb58} pb59={pb59} pb60={pb60} pb61={pb61}
+ pb62={pb62} pb63={pb63}
Xrefcal ncom nref pre csel8 cselb8 csel9 cselb9 csel10 cselb10 vmax vqps vdd vss refcal64
Xbias ibias nref ncom vtail pbias pd_an pdb imode0 imode0b imode1b vdd vss bias
Xcore ncom nref out diode vtail pbias code0 code1 code2 code3 code4 codeb0 codeb1 codeb2 codeb3 codeb4 round roundb clkb eq q qb vdd vss core

* wire loads between blocks; ncom and nref run along the array's edge to the core
Cw_ncom ncom vss 60f
Cw_nref nref vss 60f
Cw_vtail vtail vss 10f
Cw_pbias pbias vss 20f
Cw_clkb clkb vss 5f
Cw_eq eq vss 5f
Cw_pre pre vss 5f
Cw_strobe strobe vss 5f
Cw_q q vss 3f
Cw_csel0 csel0 vss 10f
Cw_cselb0 cselb0 vss 5f
Cw_csel1 csel1 vss 10f
Cw_cselb1 cselb1 vss 5f
Cw_csel2 csel2 vss 10f
Cw_cselb2 cselb2 vss 5f
Cw_csel3 csel3 vss 10f
Cw_cselb3 cselb3 vss 5f
Cw_csel4 csel4 vss 10f
Cw_cselb4 cselb4 vss 5f
Cw_csel5 csel5 vss 10f
Cw_cselb5 cselb5 vss 5f
Cw_csel6 csel6 vss 10f
Cw_cselb6 cselb6 vss 5f
Cw_csel7 csel7 vss 10f
Cw_cselb7 cselb7 vss 5f
Cw_csel8 csel8 vss 10f
Cw_cselb8 cselb8 vss 5f
Cw_csel9 csel9 vss 10f
Cw_cselb9 cselb9 vss 5f
Cw_csel10 csel10 vss 10f
Cw_cselb10 cselb10 vss 5f
Cw_code0 code0 vss 4f
Cw_codeb0 codeb0 vss 4f
Cw_code1 code1 vss 4f
Cw_codeb1 codeb1 vss 4f
Cw_code2 code2 vss 4f
Cw_codeb2 codeb2 vss 4f
Cw_code3 code3 vss 4f
Cw_codeb3 codeb3 vss 4f
Cw_code4 code4 vss 4f
Cw_codeb4 codeb4 vss 4f
Cw_round round vss 5f
Cw_roundb roundb vss 5f
Cw_pd_an pd_an vss 5f
Cw_pdb pdb vss 5f
Cw_imode0 imode0 vss 5f
Cw_imode0b imode0b vss 5f
Cw_imode1b imode1b vss 5f
.ends etfuse64

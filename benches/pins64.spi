* etfuse64 under test: supplies, bias sink, clock, reset, program and static inputs, output loads
* supplies through the package, vdd ramped from v_start of its level and vqps from vq_start of
* its level (the deck sets both)
Vsup vsup 0 PWL(0 {vdd*v_start} {t_ramp} {vdd})
Rsup vsup vdd 0.5
Vqsup vqsup 0 PWL(0 {vqps*vq_start} {t_ramp} {vqps})
Rqsup vqsup vqps 0.5
Cqps vqps 0 100p

* bias sink, 10 uA mirrored by NMOS from a bench rail
Vbench vbench 0 {vdd}
Ibref vbench nsink 10u
XMsd nsink nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsk ibias nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* clock and reset through 100 ohm into the pad's capacitance
* rst_n is released at t_reset and, where t_reset2 is set, pulled low again for 300 ns there
.param t_reset2=1
Vclk clk_s 0 PULSE(0 {vdd} {t_clock} 1.5n 1.5n 48.5n 100n)
Rclk clk_s clk 100
Cpad_clk clk 0 0.5p
Vrst rst_s 0 PWL(0 0 {t_reset} 0 {t_reset+1n} {vdd} {t_reset2} {vdd} {t_reset2+1n} 0 {t_reset2+300n} 0
+ {t_reset2+301n} {vdd})
Rrst rst_s rst_n 100
Cpad_rst rst_n 0 0.5p

* program mode until the second reset, one rising edge of prog_go at t_go
.param prog_mode=0 t_go=1 prog_addr=63
Vpen pen_s 0 PWL(0 {vdd*prog_mode} {t_reset2} {vdd*prog_mode} {t_reset2+1n} 0)
Rpen pen_s prog_en 1k
Cpad_pen prog_en 0 0.5p
Vgo go_s 0 PWL(0 0 {t_go} 0 {t_go+1n} {vdd} {t_go+400n} {vdd} {t_go+401n} 0)
Rgo go_s prog_go 1k
Cpad_go prog_go 0 0.5p
Vad0 ad0_s 0 {vdd*(prog_addr-2*floor(prog_addr/2))}
Vad1 ad1_s 0 {vdd*(floor(prog_addr/2)-2*floor(prog_addr/4))}
Vad2 ad2_s 0 {vdd*(floor(prog_addr/4)-2*floor(prog_addr/8))}
Vad3 ad3_s 0 {vdd*(floor(prog_addr/8)-2*floor(prog_addr/16))}
Vad4 ad4_s 0 {vdd*(floor(prog_addr/16)-2*floor(prog_addr/32))}
Vad5 ad5_s 0 {vdd*(floor(prog_addr/32)-2*floor(prog_addr/64))}
Rad0 ad0_s addr0 1k
Rad1 ad1_s addr1 1k
Rad2 ad2_s addr2 1k
Rad3 ad3_s addr3 1k
Rad4 ad4_s addr4 1k
Rad5 ad5_s addr5 1k
Cpad_ad0 addr0 0 0.5p
Cpad_ad1 addr1 0 0.5p
Cpad_ad2 addr2 0 0.5p
Cpad_ad3 addr3 0 0.5p
Cpad_ad4 addr4 0 0.5p
Cpad_ad5 addr5 0 0.5p

* static inputs through 1 kohm, each pad 0.5 pF
.param trim_ovr=0 trim_in=0 margin_mode=0
Vpd pd_s 0 0
Rpd pd_s pd 1k
Cpad_pd pd 0 0.5p
Vovr ovr_s 0 {trim_ovr*vdd}
Rovr ovr_s trim_ovr 1k
Cpad_ovr trim_ovr 0 0.5p
Vtin0 tin0_s 0 {vdd*(trim_in-2*floor(trim_in/2))}
Vtin1 tin1_s 0 {vdd*(floor(trim_in/2)-2*floor(trim_in/4))}
Vtin2 tin2_s 0 {vdd*(floor(trim_in/4)-2*floor(trim_in/8))}
Vtin3 tin3_s 0 {vdd*(floor(trim_in/8)-2*floor(trim_in/16))}
Vtin4 tin4_s 0 {vdd*(floor(trim_in/16)-2*floor(trim_in/32))}
Rtin0 tin0_s trim_in0 1k
Rtin1 tin1_s trim_in1 1k
Rtin2 tin2_s trim_in2 1k
Rtin3 tin3_s trim_in3 1k
Rtin4 tin4_s trim_in4 1k
Cpad_tin0 trim_in0 0 0.5p
Cpad_tin1 trim_in1 0 0.5p
Cpad_tin2 trim_in2 0 0.5p
Cpad_tin3 trim_in3 0 0.5p
Cpad_tin4 trim_in4 0 0.5p
Vmar0 mar0_s 0 {vdd*(margin_mode-2*floor(margin_mode/2))}
Vmar1 mar1_s 0 {vdd*(floor(margin_mode/2)-2*floor(margin_mode/4))}
Rmar0 mar0_s margin0 1k
Rmar1 mar1_s margin1 1k
Cpad_mar0 margin0 0 0.5p
Cpad_mar1 margin1 0 0.5p

* bench copies at this corner, without mismatch: the calibration resistor as drawn (two strips
* of 2.5u x 38.4u) and an intact link, which size the marginal fuses
Icopy 0 copy_top 20u
XRcopy1 copy_top copy_mid 0 rppd w=2.5u l=38.4u b=0 mm_ok=0
XRcopy2 copy_mid 0 0 rppd w=2.5u l=38.4u b=0 mm_ok=0
Ilink 0 link_top 1m
Xlink link_top 0 efuse

* output loads
Cd0 data0 0 20f
Cd1 data1 0 20f
Cd2 data2 0 20f
Cd3 data3 0 20f
Cd4 data4 0 20f
Cd5 data5 0 20f
Cd6 data6 0 20f
Cd7 data7 0 20f
Cd8 data8 0 20f
Cd9 data9 0 20f
Cd10 data10 0 20f
Cd11 data11 0 20f
Cd12 data12 0 20f
Cd13 data13 0 20f
Cd14 data14 0 20f
Cd15 data15 0 20f
Cd16 data16 0 20f
Cd17 data17 0 20f
Cd18 data18 0 20f
Cd19 data19 0 20f
Cd20 data20 0 20f
Cd21 data21 0 20f
Cd22 data22 0 20f
Cd23 data23 0 20f
Cd24 data24 0 20f
Cd25 data25 0 20f
Cd26 data26 0 20f
Cd27 data27 0 20f
Cd28 data28 0 20f
Cd29 data29 0 20f
Cd30 data30 0 20f
Cd31 data31 0 20f
Cd32 data32 0 20f
Cd33 data33 0 20f
Cd34 data34 0 20f
Cd35 data35 0 20f
Cd36 data36 0 20f
Cd37 data37 0 20f
Cd38 data38 0 20f
Cd39 data39 0 20f
Cd40 data40 0 20f
Cd41 data41 0 20f
Cd42 data42 0 20f
Cd43 data43 0 20f
Cd44 data44 0 20f
Cd45 data45 0 20f
Cd46 data46 0 20f
Cd47 data47 0 20f
Cd48 data48 0 20f
Cd49 data49 0 20f
Cd50 data50 0 20f
Cd51 data51 0 20f
Cd52 data52 0 20f
Cd53 data53 0 20f
Cd54 data54 0 20f
Cd55 data55 0 20f
Cd56 data56 0 20f
Cd57 data57 0 20f
Cd58 data58 0 20f
Cd59 data59 0 20f
Cd60 data60 0 20f
Cd61 data61 0 20f
Cd62 data62 0 20f
Cd63 data63 0 20f
Ct0 trim0 0 20f
Ct1 trim1 0 20f
Ct2 trim2 0 20f
Ct3 trim3 0 20f
Ct4 trim4 0 20f
Cvalid valid 0 20f
Ccal_err cal_err 0 20f
Cprog_done prog_done 0 20f
Cprog_ok prog_ok 0 20f

Xdut vdd 0 vqps ibias clk rst_n pd trim_ovr trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 prog_en
+ prog_go addr0 addr1 addr2 addr3 addr4 addr5 margin0 margin1 data0 data1 data2 data3 data4 data5
+ data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 data16 data17 data18 data19
+ data20 data21 data22 data23 data24 data25 data26 data27 data28 data29 data30 data31 data32 data33
+ data34 data35 data36 data37 data38 data39 data40 data41 data42 data43 data44 data45 data46 data47
+ data48 data49 data50 data51 data52 data53 data54 data55 data56 data57 data58 data59 data60 data61
+ data62 data63 trim0 trim1 trim2 trim3 trim4 valid cal_err prog_done prog_ok etfuse64 rb0={rb0}
+ rb1={rb1} rb2={rb2} rb3={rb3} rb4={rb4} rb5={rb5} rb6={rb6} rb7={rb7} rb8={rb8} rb9={rb9}
+ rb10={rb10} rb11={rb11} rb12={rb12} rb13={rb13} rb14={rb14} rb15={rb15} rb16={rb16} rb17={rb17}
+ rb18={rb18} rb19={rb19} rb20={rb20} rb21={rb21} rb22={rb22} rb23={rb23} rb24={rb24} rb25={rb25}
+ rb26={rb26} rb27={rb27} rb28={rb28} rb29={rb29} rb30={rb30} rb31={rb31} rb32={rb32} rb33={rb33}
+ rb34={rb34} rb35={rb35} rb36={rb36} rb37={rb37} rb38={rb38} rb39={rb39} rb40={rb40} rb41={rb41}
+ rb42={rb42} rb43={rb43} rb44={rb44} rb45={rb45} rb46={rb46} rb47={rb47} rb48={rb48} rb49={rb49}
+ rb50={rb50} rb51={rb51} rb52={rb52} rb53={rb53} rb54={rb54} rb55={rb55} rb56={rb56} rb57={rb57}
+ rb58={rb58} rb59={rb59} rb60={rb60} rb61={rb61} rb62={rb62} rb63={rb63} pb0={pb0} pb1={pb1}
+ pb2={pb2} pb3={pb3} pb4={pb4} pb5={pb5} pb6={pb6} pb7={pb7} pb8={pb8} pb9={pb9} pb10={pb10}
+ pb11={pb11} pb12={pb12} pb13={pb13} pb14={pb14} pb15={pb15} pb16={pb16} pb17={pb17} pb18={pb18}
+ pb19={pb19} pb20={pb20} pb21={pb21} pb22={pb22} pb23={pb23} pb24={pb24} pb25={pb25} pb26={pb26}
+ pb27={pb27} pb28={pb28} pb29={pb29} pb30={pb30} pb31={pb31} pb32={pb32} pb33={pb33} pb34={pb34}
+ pb35={pb35} pb36={pb36} pb37={pb37} pb38={pb38} pb39={pb39} pb40={pb40} pb41={pb41} pb42={pb42}
+ pb43={pb43} pb44={pb44} pb45={pb45} pb46={pb46} pb47={pb47} pb48={pb48} pb49={pb49} pb50={pb50}
+ pb51={pb51} pb52={pb52} pb53={pb53} pb54={pb54} pb55={pb55} pb56={pb56} pb57={pb57} pb58={pb58}
+ pb59={pb59} pb60={pb60} pb61={pb61} pb62={pb62} pb63={pb63}

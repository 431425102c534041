* etfuse under test: supply, bias sink, clock, reset, static inputs, bench fuses and output loads
* supply through the package
* optional steps of dv_cal and dv_read with 10 ns edges, after the ramp
.param dv_cal=0 dv_read=0 t_step_cal=100u t_step_read=200u
Vsup vsup 0 DC {vdd} PWL(0 {vdd*v_start} {t_ramp} {vdd} {t_step_cal} {vdd} {t_step_cal+10n} {vdd+dv_cal}
+ {t_step_read} {vdd+dv_cal} {t_step_read+10n} {vdd+dv_cal+dv_read})
Rsup vsup vdd 0.5

* bias sink, 10 uA mirrored by NMOS from a bench rail
Vbench vbench 0 {vdd}
Ibref vbench nsink 10u
XMsd nsink nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsk ibias nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* clock and reset through 100 ohm into the pad's capacitance
Vclk clk_s 0 PULSE(0 {vdd} {t_clock} 1.5n 1.5n 48.5n 100n)
Rclk clk_s clk 100
Cpad_clk clk 0 0.5p
Vrst rst_s 0 PWL(0 0 {t_reset} 0 {t_reset+1n} {vdd})
Rrst rst_s rst_n 100
Cpad_rst rst_n 0 0.5p

* static inputs through 1 kohm, each pad 0.5 pF
* pd: an optional pulse during calibration, which must be ignored, and an optional final assertion
.param pd_pulse=0 pd_final=0 t_pd_on=10n t_pd_off=20n t_pd_final=30n
Vpd pd_s 0 PWL(0 0 {t_pd_on} 0 {t_pd_on+1n} {vdd*pd_pulse} {t_pd_off} {vdd*pd_pulse} {t_pd_off+1n} 0
+ {t_pd_final} 0 {t_pd_final+1n} {vdd*pd_final})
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
.param margin_mode=0
Vmar0 mar0_s 0 {vdd*(margin_mode-2*floor(margin_mode/2))}
Vmar1 mar1_s 0 {vdd*(floor(margin_mode/2)-2*floor(margin_mode/4))}
Rmar0 mar0_s margin0 1k
Rmar1 mar1_s margin1 1k
Cpad_mar0 margin0 0 0.5p
Cpad_mar1 margin1 0 0.5p

* bench fuses, sized in the control block, each returned through its own ammeter
.param rf0=8k rf1=8k rf2=8k rf3=8k rf4=8k rf5=8k rf6=8k rf7=8k
Rf0 fuse0 fam0 {rf0}
Vam0 fam0 0 0
Rf1 fuse1 fam1 {rf1}
Vam1 fam1 0 0
Rf2 fuse2 fam2 {rf2}
Vam2 fam2 0 0
Rf3 fuse3 fam3 {rf3}
Vam3 fam3 0 0
Rf4 fuse4 fam4 {rf4}
Vam4 fam4 0 0
Rf5 fuse5 fam5 {rf5}
Vam5 fam5 0 0
Rf6 fuse6 fam6 {rf6}
Vam6 fam6 0 0
Rf7 fuse7 fam7 {rf7}
Vam7 fam7 0 0
Cf0 fuse0 0 50f
Cf1 fuse1 0 50f
Cf2 fuse2 0 50f
Cf3 fuse3 0 50f
Cf4 fuse4 0 50f
Cf5 fuse5 0 50f
Cf6 fuse6 0 50f
Cf7 fuse7 0 50f

* output loads
Cd0 data0 0 20f
Cd1 data1 0 20f
Cd2 data2 0 20f
Cd3 data3 0 20f
Cd4 data4 0 20f
Cd5 data5 0 20f
Cd6 data6 0 20f
Cd7 data7 0 20f
Ct0 trim0 0 20f
Ct1 trim1 0 20f
Ct2 trim2 0 20f
Ct3 trim3 0 20f
Ct4 trim4 0 20f
Cvalid valid 0 20f
Ccalerr cal_err 0 20f

Xdut vdd 0 ibias clk rst_n pd trim_ovr trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 margin0 margin1
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7
+ data0 data1 data2 data3 data4 data5 data6 data7
+ trim0 trim1 trim2 trim3 trim4 valid cal_err etfuse

* etfuse analog blocks without the controller: fuse 0 selected, code 16, Seq open, latch in reset
Vsup vdd 0 {vdd}

* bias sink, 10 uA mirrored by NMOS from a bench rail
Vbench vbench 0 {vdd}
Ibref vbench nsink 10u
XMsd nsink nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsk ibias nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* gate drive from kit cells, inputs held by the bench
Vhigh high 0 {vdd}
Vlow low 0 0
* fuse 0 selected; the calibration resistor has a source of its own so that a deck can select it
Vs0 s0 0 {vdd}
Vs8 s8 0 0
Xselb0 selb0 s0 vdd 0 sg13g2_inv_1
Xsel0 sel0 selb0 vdd 0 sg13g2_inv_1
Xselb1 selb1 low vdd 0 sg13g2_inv_1
Xsel1 sel1 selb1 vdd 0 sg13g2_inv_1
Xselb2 selb2 low vdd 0 sg13g2_inv_1
Xsel2 sel2 selb2 vdd 0 sg13g2_inv_1
Xselb3 selb3 low vdd 0 sg13g2_inv_1
Xsel3 sel3 selb3 vdd 0 sg13g2_inv_1
Xselb4 selb4 low vdd 0 sg13g2_inv_1
Xsel4 sel4 selb4 vdd 0 sg13g2_inv_1
Xselb5 selb5 low vdd 0 sg13g2_inv_1
Xsel5 sel5 selb5 vdd 0 sg13g2_inv_1
Xselb6 selb6 low vdd 0 sg13g2_inv_1
Xsel6 sel6 selb6 vdd 0 sg13g2_inv_1
Xselb7 selb7 low vdd 0 sg13g2_inv_1
Xsel7 sel7 selb7 vdd 0 sg13g2_inv_1
Xselb8 selb8 s8 vdd 0 sg13g2_inv_1
Xsel8 sel8 selb8 vdd 0 sg13g2_inv_1
* code 16 and the rounding unit on the dump; each bit has its own source so that a deck can alter it
Vc4 c4 0 {vdd}
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vcr cr 0 0
Xcode4 code4 c4 vdd 0 sg13g2_buf_1
Xcodeb4 codeb4 c4 vdd 0 sg13g2_inv_1
Xcode3 code3 c3 vdd 0 sg13g2_buf_1
Xcodeb3 codeb3 c3 vdd 0 sg13g2_inv_1
Xcode2 code2 c2 vdd 0 sg13g2_buf_1
Xcodeb2 codeb2 c2 vdd 0 sg13g2_inv_1
Xcode1 code1 c1 vdd 0 sg13g2_buf_1
Xcodeb1 codeb1 c1 vdd 0 sg13g2_inv_1
Xcode0 code0 c0 vdd 0 sg13g2_buf_1
Xcodeb0 codeb0 c0 vdd 0 sg13g2_inv_1
Xround round cr vdd 0 sg13g2_buf_1
Xroundb roundb cr vdd 0 sg13g2_inv_1
Xclkb clkb low vdd 0 sg13g2_inv_1
* Seq: open at the operating point; a transient closes it at 1 ns and opens it at t_open
.param t_open=500n
Veq eq_in 0 PULSE(0 {vdd} 1n 0.3n 0.3n {t_open - 1n} 1)
Xeq eq eq_in vdd 0 sg13g2_buf_1
Xpd pd low vdd 0 sg13g2_buf_1
Xpdb pdb low vdd 0 sg13g2_inv_1
* normal mode: unit 1 into ncom, units 2 and 3 off
Ximode0 imode0 low vdd 0 sg13g2_buf_1
Ximodeb0 imode0b low vdd 0 sg13g2_inv_1
Ximodeb1 imode1b low vdd 0 sg13g2_inv_1

* the analog path as in the top cell
Xbias ibias nref ncom vtail pbias pd pdb imode0 imode0b imode1b vdd 0 bias
Xfront ncom nref fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vdd 0 front
Xcore ncom nref out diode vtail pbias code0 code1 code2 code3 code4 codeb0 codeb1 codeb2 codeb3 codeb4 round roundb clkb eq q qb vdd 0 core
Xqbuf qbuf q vdd 0 sg13g2_buf_1

* wire loads, as estimated in the top cell
Cw_ncom ncom 0 20f
Cw_nref nref 0 20f
Cw_vtail vtail 0 10f
Cw_pbias pbias 0 20f

* fuse 0 with the input source in series; the other fuses at 8 kohm, near the threshold
.param rf0=8k
Rf0 fuse0 fin {rf0}
Cf0 fuse0 0 50f
Vin fin 0 dc 0 ac 1
Rf1 fuse1 0 8k
Rf2 fuse2 0 8k
Rf3 fuse3 0 8k
Rf4 fuse4 0 8k
Rf5 fuse5 0 8k
Rf6 fuse6 0 8k
Rf7 fuse7 0 8k
Cf1 fuse1 0 50f
Cf2 fuse2 0 50f
Cf3 fuse3 0 50f
Cf4 fuse4 0 50f
Cf5 fuse5 0 50f
Cf6 fuse6 0 50f
Cf7 fuse7 0 50f

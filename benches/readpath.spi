* etfuse read path under test: pins, bench fuses, loads and the two-pass control block
* supply through the package
Vsup vsup 0 DC {vdd} PWL(0 {vdd*v_start} {t_ramp} {vdd})
Rsup vsup vdd 0.5

* bias sink, 10 uA mirrored by NMOS from a bench rail
Vbench vbench 0 {vdd}
Ibref vbench nsink 10u
XMsd nsink nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsk ibias nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* clock and reset through 100 ohm
Vclk clk_s 0 PULSE(0 {vdd} {t_clock} 1.5n 1.5n 48.5n 100n)
Rclk clk_s clk 100
Vrst rst_s 0 PWL(0 0 {t_reset} 0 {t_reset+1n} {vdd})
Rrst rst_s rst_n 100

* static inputs through 1 kohm
* pd: an optional pulse during calibration, which must be ignored, and an optional final assertion
.param pd_pulse=0 pd_final=0 t_pd_on=10n t_pd_off=20n t_pd_final=30n
Vpd pd_s 0 PWL(0 0 {t_pd_on} 0 {t_pd_on+1n} {vdd*pd_pulse} {t_pd_off} {vdd*pd_pulse} {t_pd_off+1n} 0
+ {t_pd_final} 0 {t_pd_final+1n} {vdd*pd_final})
Rpd pd_s pd 1k
Vovr ovr_s 0 {trim_ovr*vdd}
Rovr ovr_s trim_ovr 1k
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

* bench fuses, sized in the control block
.param rf0=8k rf1=8k rf2=8k rf3=8k rf4=8k rf5=8k rf6=8k rf7=8k
Rf0 fuse0 0 {rf0}
Rf1 fuse1 0 {rf1}
Rf2 fuse2 0 {rf2}
Rf3 fuse3 0 {rf3}
Rf4 fuse4 0 {rf4}
Rf5 fuse5 0 {rf5}
Rf6 fuse6 0 {rf6}
Rf7 fuse7 0 {rf7}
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

Xdut vdd 0 ibias clk rst_n pd trim_ovr trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7
+ data0 data1 data2 data3 data4 data5 data6 data7
+ trim0 trim1 trim2 trim3 trim4 valid cal_err etfuse

.option method=gear reltol=1e-4


* parameters as node voltages, so the control block can read them
Vpar_m0 par_m0 0 {m0}
Vpar_m1 par_m1 0 {m1}
Vpar_m2 par_m2 0 {m2}
Vpar_m3 par_m3 0 {m3}
Vpar_m4 par_m4 0 {m4}
Vpar_m5 par_m5 0 {m5}
Vpar_m6 par_m6 0 {m6}
Vpar_m7 par_m7 0 {m7}
Vpar_vdd par_vdd 0 {vdd}
Vpar_stop par_stop 0 {t_stop}
Vpar_sample par_sample 0 {t_sample}
Vpar_pd par_pd 0 {pd_final}
Vpar_pd_time par_pd_time 0 {t_pd_final}

.control
* the run stops at the end of the settle cycles, the quietest point with the calibration
* resistor selected, and sizes the fuses from it
save v(par_stop) v(par_sample)
op
let stop = v(par_stop)
let sample = v(par_sample)
set t_stop = "$&stop"
set t_sample = "$&sample"
destroy all
save v(par_pd) v(par_pd_time) v(par_vdd) v(par_m0) v(par_m1) v(par_m2) v(par_m3) v(par_m4) v(par_m5) v(par_m6) v(par_m7)
save v(xdut.ncom) v(xdut.nref) v(xdut.xmux.rcal) v(xdut.sel8) @n.xdut.xmux.xrcal.nr1[ibody]
save v(valid) v(cal_err) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.q) v(xdut.strobe)
save v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7) i(vsup)
stop when time = $t_sample
tran 1n $t_stop 0 5n
let supply = v(par_vdd)[0]
let m = vector(8)
let m[0] = v(par_m0)[0]
let m[1] = v(par_m1)[0]
let m[2] = v(par_m2)[0]
let m[3] = v(par_m3)[0]
let m[4] = v(par_m4)[0]
let m[5] = v(par_m5)[0]
let m[6] = v(par_m6)[0]
let m[7] = v(par_m7)[0]
let last = length(time) - 1
let cell_current = -@n.xdut.xmux.xrcal.nr1[ibody][last]
let switch_drop = v(xdut.ncom)[last] - v(xdut.xmux.rcal)[last]
let reference = v(xdut.nref)[last]
let selected = v(xdut.sel8)[last]
if selected lt supply/2
  echo "bench_error = 1"
  quit 1
end
let rfuse = (reference + m - switch_drop) / cell_current
let rfuse0 = rfuse[0]
alter rf0 = $&rfuse0
let rfuse1 = rfuse[1]
alter rf1 = $&rfuse1
let rfuse2 = rfuse[2]
alter rf2 = $&rfuse2
let rfuse3 = rfuse[3]
alter rf3 = $&rfuse3
let rfuse4 = rfuse[4]
alter rf4 = $&rfuse4
let rfuse5 = rfuse[5]
alter rf5 = $&rfuse5
let rfuse6 = rfuse[6]
alter rf6 = $&rfuse6
let rfuse7 = rfuse[7]
alter rf7 = $&rfuse7
resume
let supply = v(par_vdd)[0]
let half = supply/2
let m = vector(8)
let m[0] = v(par_m0)[0]
let m[1] = v(par_m1)[0]
let m[2] = v(par_m2)[0]
let m[3] = v(par_m3)[0]
let m[4] = v(par_m4)[0]
let m[5] = v(par_m5)[0]
let m[6] = v(par_m6)[0]
let m[7] = v(par_m7)[0]
let last = length(time) - 1

* data, code and flags at the end
let bit = vector(8)
let bit[0] = v(data0)[last] gt half
let bit[1] = v(data1)[last] gt half
let bit[2] = v(data2)[last] gt half
let bit[3] = v(data3)[last] gt half
let bit[4] = v(data4)[last] gt half
let bit[5] = v(data5)[last] gt half
let bit[6] = v(data6)[last] gt half
let bit[7] = v(data7)[last] gt half
let expected = m gt 0
let valid_end = v(valid)[last] gt half
let errors = mean(abs(bit - expected)) * 8
if valid_end lt 1
  let errors = 8
end
let data_word = bit[0] + 2*bit[1] + 4*bit[2] + 8*bit[3] + 16*bit[4] + 32*bit[5] + 64*bit[6] + 128*bit[7]
let code = (v(trim0)[last] gt half) + 2*(v(trim1)[last] gt half) + 4*(v(trim2)[last] gt half) + 8*(v(trim3)[last] gt half) + 16*(v(trim4)[last] gt half)
let cal_error = v(cal_err)[last] gt half
echo "data_errors = $&errors"
echo "misread = $&errors"
echo "valid = $&valid_end"
echo "data = $&data_word"
echo "trim_code = $&code"
echo "cal_err = $&cal_error"
let bit_0 = bit[0]
echo "bit0 = $&bit_0"
let bit_1 = bit[1]
echo "bit1 = $&bit_1"
let bit_2 = bit[2]
echo "bit2 = $&bit_2"
let bit_3 = bit[3]
echo "bit3 = $&bit_3"
let bit_4 = bit[4]
echo "bit4 = $&bit_4"
let bit_5 = bit[5]
echo "bit5 = $&bit_5"
let bit_6 = bit[6]
echo "bit6 = $&bit_6"
let bit_7 = bit[7]
echo "bit7 = $&bit_7"

* power-up time and read current
meas tran t_valid when v(valid)=half rise=1
let t_valid_us = t_valid * 1e6
echo "t_valid_us = $&t_valid_us"
let read_start = t_valid - 1.6u
meas tran i_read avg i(vsup) from=$&read_start to=$&t_valid
let idd_read_ua = -i_read * 1e6
echo "idd_read_ua = $&idd_read_ua"

* margins as the preamp sees them 5 ns before each strobe, and at the end of each read,
* where the latch's decision has already kicked the inputs
meas tran t_sel0 when v(xdut.sel0)=half fall=1
meas tran t_sel1 when v(xdut.sel1)=half fall=1
meas tran t_sel2 when v(xdut.sel2)=half fall=1
meas tran t_sel3 when v(xdut.sel3)=half fall=1
meas tran t_sel4 when v(xdut.sel4)=half fall=1
meas tran t_sel5 when v(xdut.sel5)=half fall=1
meas tran t_sel6 when v(xdut.sel6)=half fall=1
meas tran t_sel7 when v(xdut.sel7)=half fall=1
let t_end = vector(8)
let t_end[0] = t_sel0
let t_end[1] = t_sel1
let t_end[2] = t_sel2
let t_end[3] = t_sel3
let t_end[4] = t_sel4
let t_end[5] = t_sel5
let t_end[6] = t_sel6
let t_end[7] = t_sel7
let t_strobe = t_end - 100n
let vmargin = v(xdut.ncom) - v(xdut.nref)
let t_settled0 = t_end[0] - 3n
let t_probe0 = t_strobe[0] - 5n
meas tran v_settled0 find vmargin at=$&t_settled0
meas tran v_strobe0 find vmargin at=$&t_probe0
let margin0_mv = v_strobe0 * 1e3
let settled_margin0_mv = v_settled0 * 1e3
echo "margin0_mv = $&margin0_mv"
echo "settled_margin0_mv = $&settled_margin0_mv"
let t_settled1 = t_end[1] - 3n
let t_probe1 = t_strobe[1] - 5n
meas tran v_settled1 find vmargin at=$&t_settled1
meas tran v_strobe1 find vmargin at=$&t_probe1
let margin1_mv = v_strobe1 * 1e3
let settled_margin1_mv = v_settled1 * 1e3
echo "margin1_mv = $&margin1_mv"
echo "settled_margin1_mv = $&settled_margin1_mv"
let t_settled2 = t_end[2] - 3n
let t_probe2 = t_strobe[2] - 5n
meas tran v_settled2 find vmargin at=$&t_settled2
meas tran v_strobe2 find vmargin at=$&t_probe2
let margin2_mv = v_strobe2 * 1e3
let settled_margin2_mv = v_settled2 * 1e3
echo "margin2_mv = $&margin2_mv"
echo "settled_margin2_mv = $&settled_margin2_mv"
let t_settled3 = t_end[3] - 3n
let t_probe3 = t_strobe[3] - 5n
meas tran v_settled3 find vmargin at=$&t_settled3
meas tran v_strobe3 find vmargin at=$&t_probe3
let margin3_mv = v_strobe3 * 1e3
let settled_margin3_mv = v_settled3 * 1e3
echo "margin3_mv = $&margin3_mv"
echo "settled_margin3_mv = $&settled_margin3_mv"
let t_settled4 = t_end[4] - 3n
let t_probe4 = t_strobe[4] - 5n
meas tran v_settled4 find vmargin at=$&t_settled4
meas tran v_strobe4 find vmargin at=$&t_probe4
let margin4_mv = v_strobe4 * 1e3
let settled_margin4_mv = v_settled4 * 1e3
echo "margin4_mv = $&margin4_mv"
echo "settled_margin4_mv = $&settled_margin4_mv"
let t_settled5 = t_end[5] - 3n
let t_probe5 = t_strobe[5] - 5n
meas tran v_settled5 find vmargin at=$&t_settled5
meas tran v_strobe5 find vmargin at=$&t_probe5
let margin5_mv = v_strobe5 * 1e3
let settled_margin5_mv = v_settled5 * 1e3
echo "margin5_mv = $&margin5_mv"
echo "settled_margin5_mv = $&settled_margin5_mv"
let t_settled6 = t_end[6] - 3n
let t_probe6 = t_strobe[6] - 5n
meas tran v_settled6 find vmargin at=$&t_settled6
meas tran v_strobe6 find vmargin at=$&t_probe6
let margin6_mv = v_strobe6 * 1e3
let settled_margin6_mv = v_settled6 * 1e3
echo "margin6_mv = $&margin6_mv"
echo "settled_margin6_mv = $&settled_margin6_mv"
let t_settled7 = t_end[7] - 3n
let t_probe7 = t_strobe[7] - 5n
meas tran v_settled7 find vmargin at=$&t_settled7
meas tran v_strobe7 find vmargin at=$&t_probe7
let margin7_mv = v_strobe7 * 1e3
let settled_margin7_mv = v_settled7 * 1e3
echo "margin7_mv = $&margin7_mv"
echo "settled_margin7_mv = $&settled_margin7_mv"

* latch output in mid-evaluation and at the registering edge, fuse 0 reads 1 and fuse 1 reads 0
let t_mid = t_strobe + 25n
let t_register = t_strobe + 50n
let t_mid0 = t_mid[0]
let t_mid1 = t_mid[1]
let t_register0 = t_register[0]
let t_register1 = t_register[1]
meas tran q_mid_a find v(xdut.q) at=$&t_mid0
meas tran q_reg_a find v(xdut.q) at=$&t_register0
meas tran q_mid_b find v(xdut.q) at=$&t_mid1
meas tran q_reg_b find v(xdut.q) at=$&t_register1
let q_mid_fuse0 = q_mid_a gt half
let q_register_fuse0 = q_reg_a gt half
let q_mid_fuse1 = q_mid_b gt half
let q_register_fuse1 = q_reg_b gt half
echo "q_mid_fuse0 = $&q_mid_fuse0"
echo "q_register_fuse0 = $&q_register_fuse0"
echo "q_mid_fuse1 = $&q_mid_fuse1"
echo "q_register_fuse1 = $&q_register_fuse1"

* supply current in power-down, averaged over the last 200 ns
let pd_asserted = v(par_pd)[0]
if pd_asserted gt 0.5
  let pd_from = v(par_pd_time)[0] + 0.4u
  let pd_to = time[last]
  meas tran i_pd avg i(vsup) from=$&pd_from to=$&pd_to
  let idd_pd_ua = -i_pd * 1e6
  echo "idd_pd_ua = $&idd_pd_ua"
end
.endc

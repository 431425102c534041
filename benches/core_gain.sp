etfuse core gain: DC gain of the drawn core from inp - inn to out, with the fuse-path source impedance
Vsup vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

* bias from a 10 uA bench sink, as the bias block makes it: the DAC mirror diode with its
* cascode on pbias, and a 1/16 replica of the tail on vtail at 2.5 uA
Ibref high nsink 10u
XMsd nsink nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsk pbias nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMst vtail nsink 0 0 sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd xd pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XMdc pbias 0 xd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMtd vtail vtail vdd vdd sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
Cw_vtail vtail 0 10f
Cw_pbias pbias 0 20f

* code 16, rounding unit on the dump, Seq open, latch in reset
Xcode4 code4 high vdd 0 sg13g2_buf_1
Xcodeb4 codeb4 high vdd 0 sg13g2_inv_1
Xcode3 code3 low vdd 0 sg13g2_buf_1
Xcodeb3 codeb3 low vdd 0 sg13g2_inv_1
Xcode2 code2 low vdd 0 sg13g2_buf_1
Xcodeb2 codeb2 low vdd 0 sg13g2_inv_1
Xcode1 code1 low vdd 0 sg13g2_buf_1
Xcodeb1 codeb1 low vdd 0 sg13g2_inv_1
Xcode0 code0 low vdd 0 sg13g2_buf_1
Xcodeb0 codeb0 low vdd 0 sg13g2_inv_1
Xround round low vdd 0 sg13g2_buf_1
Xroundb roundb low vdd 0 sg13g2_inv_1
Xeq eq low vdd 0 sg13g2_buf_1
Xclkb clkb low vdd 0 sg13g2_inv_1

* fuse path on each input: 0.165 V through 8 kohm, with 20 fF of wire
Vcom com 0 0.165
Vdm dm com dc 0 ac 1
Rinp dm inp 8k
Rinn com inn 8k
Cw_inp inp 0 20f
Cw_inn inn 0 20f

Xcore inp inn out diode vtail pbias code0 code1 code2 code3 code4 codeb0 codeb1 codeb2 codeb3 codeb4
+ round roundb clkb eq q qb vdd 0 core
Xqbuf qbuf q vdd 0 sg13g2_buf_1

.control
* null the offset: find the input at which out meets diode
dc vdm -30m 30m 0.1m
let split = v(out) - v(diode)
* A failed meas keeps the value set here, which lies outside the sweep and prints no gain.
let v_null = 1
meas dc v_null when split=0
if abs(v_null) < 0.03
  * each analysis starts a plot of its own, so the null crosses to the next one as a variable
  set offset_null = "$&v_null"
  alter vdm dc = $offset_null
  ac lin 1 1 1
  let gain_db = db(v(out) / (v(inp) - v(inn)))
  let offset_null_mv = $offset_null * 1e3
  echo "offset_null_mv = $&offset_null_mv"
  echo "gain_db = $&gain_db"
else
  echo "core_gain: out never meets diode in the sweep, so no gain is printed"
end
.endc
.end

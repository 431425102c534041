etfuse model mismatch: core offset and the calibration input of one mismatch draw
.include $ROOT/benches/frontend.spi
.include $ROOT/benches/balance.spi
.include $ROOT/benches/held.spi

* mirror share: a second bias block into sources at the inputs' level
Vhold_ref hold_ref 0 0.165
Vhold_com hold_com 0 0.165
XMsk2 ibias2 nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Xbias2 ibias2 hold_ref hold_com vtail2 pbias2 pd pdb imode0 imode0b imode1b vdd 0 bias

* resistor and switch share: a second front end from equal bench currents,
* the calibration resistor selected and every fuse pin held at vss through a source
.param iref_bench=20u
Iref3 vdd nref3 {iref_bench}
Icom3 vdd ncom3 {iref_bench}
Xfront3 ncom3 nref3 pin0 pin1 pin2 pin3 pin4 pin5 pin6 pin7 low low low low low low low low high
+ high high high high high high high high low vdd 0 front
Vpin0 pin0 0 0
Vpin1 pin1 0 0
Vpin2 pin2 0 0
Vpin3 pin3 0 0
Vpin4 pin4 0 0
Vpin5 pin5 0 0
Vpin6 pin6 0 0
Vpin7 pin7 0 0

* leakage share: a third front end with ncom held at the reference's level and fuse 0 selected
* onto a pin at the same level, so that the source on ncom carries what the eight off first
* halves (S1 to S8) leak into their grounded midpoints, and part of S0's open shunt
.param leak_level=0.165
Vcom4 ncom4 0 {leak_level}
Vtop4 top4 0 {leak_level}
Vref4 nref4 0 {leak_level}
Xfront4 ncom4 nref4 top4 pin1 pin2 pin3 pin4 pin5 pin6 pin7 high low low low low low low low low
+ low high high high high high high high high vdd 0 front

.control
* the bias copy and the second front end, at the null
echo "mirror_ref_current = $&i(vhold_ref)"
echo "mirror_com_current = $&i(vhold_com)"
let resistor_split = v(ncom3) - v(nref3)
echo "resistor_split = $&resistor_split"
let leakage = -i(vcom4)
echo "leakage = $&leakage"
echo "reference_level = $&v(nref3)"

* the calibration resistor selected, as the SAR sees it
alter vs0 dc = 0
alter vs8 dc = $supply
op
let calibration_margin = v(ncom) - v(nref)
echo "calibration_margin = $&calibration_margin"
.endc
.end

etfuse preamp: operating point and DC gain with the real loads
.include $ROOT/benches/frontend.spi

.control
* headroom of each pair and load device
let vsd1 = v(xpre.tail) - v(diode)
let vsd2 = v(xpre.tail) - v(out)
let headroom_m1_mv = (vsd1 - @n.xpre.xm1.nsg13_lv_pmos[vdss]) * 1e3
let headroom_m2_mv = (vsd2 - @n.xpre.xm2.nsg13_lv_pmos[vdss]) * 1e3
let headroom_m3_mv = (v(diode) - @n.xpre.xm3.nsg13_lv_nmos[vdss]) * 1e3
let headroom_m4_mv = (v(out) - @n.xpre.xm4.nsg13_lv_nmos[vdss]) * 1e3
let headroom_m5_mv = (v(vdd) - v(xpre.tail) - @n.xpre.xm5.nsg13_lv_pmos[vdss]) * 1e3
let gm1_us = @n.xpre.xm1.nsg13_lv_pmos[gm] * 1e6
let gm3_us = @n.xpre.xm3.nsg13_lv_nmos[gm] * 1e6
let unit_ua = abs(@n.xdac.xmu0.nsg13_lv_pmos[ids]) * 1e6
let step_estimate_mv = 2 * unit_ua / gm1_us * 1e3
let tail_ua = abs(@n.xpre.xm5.nsg13_lv_pmos[ids]) * 1e6
let offset_null_mv = $offset_null * 1e3
echo "headroom_m1_mv = $&headroom_m1_mv"
echo "headroom_m2_mv = $&headroom_m2_mv"
echo "headroom_m3_mv = $&headroom_m3_mv"
echo "headroom_m4_mv = $&headroom_m4_mv"
echo "headroom_m5_mv = $&headroom_m5_mv"
echo "gm1_us = $&gm1_us"
echo "gm3_us = $&gm3_us"
echo "tail_ua = $&tail_ua"
echo "unit_ua = $&unit_ua"
echo "step_estimate_mv = $&step_estimate_mv"
echo "offset_null_mv = $&offset_null_mv"

* offset sigma of the pair and load from A_VT^2 / WL, the load's term scaled by gm3/gm1
* A_VT per device: 2.2 mV um (PMOS) and 3.9 mV um (NMOS), from the kit's mismatch models
let sigma_pair = sqrt(2) * 2.2e-3 / sqrt(64 * 2)
let sigma_load = sqrt(2) * 3.9e-3 / sqrt(50 * 10) * gm3_us / gm1_us
let offset_sigma_mv = sqrt(sigma_pair^2 + sigma_load^2) * 1e3
echo "offset_sigma_mv = $&offset_sigma_mv"

* DC gain from the differential input to the preamp output, and its bandwidth
ac dec 10 1 1g
let gain = v(out) / (v(ncom) - v(nref))
let gain_db_curve = db(gain)
let gain_db = gain_db_curve[0]
echo "gain_db = $&gain_db"
let gain_3db = gain_db - 3
meas ac f_3db when gain_db_curve=$&gain_3db fall=1
let f_3db_mhz = f_3db / 1e6
echo "f_3db_mhz = $&f_3db_mhz"
.endc
.end

etfuse preamp: operating point and DC gain with the real loads
.include $ROOT/benches/frontend.spi
.include $ROOT/benches/balance.spi
.include $ROOT/benches/null.spi

.control
* headroom from node voltages; the drawn core has no device probes
let vsd_pair_mv = (v(xcore.xpre.tail) - v(diode)) * 1e3
let vds_load_mv = v(diode) * 1e3
let vsd_tail_mv = (v(vdd) - v(xcore.xpre.tail)) * 1e3
let v_out_mv = v(out) * 1e3
let offset_null_mv = $offset_null * 1e3
echo "vsd_pair_mv = $&vsd_pair_mv"
echo "vds_load_mv = $&vds_load_mv"
echo "vsd_tail_mv = $&vsd_tail_mv"
echo "v_out_mv = $&v_out_mv"
echo "offset_null_mv = $&offset_null_mv"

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

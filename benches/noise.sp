etfuse noise: output noise at the latch input from 1 kHz to 100 MHz, referred through the gain the latch sees
.include $ROOT/benches/frontend.spi
.include $ROOT/benches/balance.spi
.include $ROOT/benches/null.spi

.control
* the latch sees out against diode; the input is the source in series with fuse 0
noise v(out,diode) vin dec 20 1k 100meg
set input_noise = "$&inoise_total"
set output_noise = "$&onoise_total"

* gain at 1 kHz
ac lin 1 1k 1k
let gain_dc = abs((v(out) - v(diode)) / v(fin))
set gain_dc_value = "$&gain_dc"

* Gain at the strobe: Seq closes at 1 ns and opens again at t_open (500 ns), and
* the latch fires 50 ns later, when the signal is still short of its DC level.
* Each analysis starts a plot of its own, so values cross between them as variables.
let v_plus = $offset_null + 1m
let v_minus = $offset_null - 1m
set v_plus = "$&v_plus"
set v_minus = "$&v_minus"
alter vin dc = $v_plus
tran 0.5n 560n
let vsplit = v(out) - v(diode)
meas tran split_plus find vsplit at=550n
set split_plus_value = "$&split_plus"
alter vin dc = $v_minus
tran 0.5n 560n
let vsplit = v(out) - v(diode)
meas tran split_minus find vsplit at=550n
let gain_strobe = ($split_plus_value - split_minus) / 2m
let gain_dc = $gain_dc_value

let gain = gain_dc
if gain_strobe lt gain_dc
  let gain = gain_strobe
end
let vn_uv = $output_noise / gain * 1e6
let vn_inoise_uv = $input_noise * 1e6
let output_noise_uv = $output_noise * 1e6
let noise_gain_db = db(gain_dc)
let strobe_gain_db = db(gain_strobe)
let strobe_gain_ratio = gain_strobe / gain_dc
echo "vn_uv = $&vn_uv"
echo "vn_inoise_uv = $&vn_inoise_uv"
echo "output_noise_uv = $&output_noise_uv"
echo "noise_gain_db = $&noise_gain_db"
echo "strobe_gain_db = $&strobe_gain_db"
echo "strobe_gain_ratio = $&strobe_gain_ratio"
.endc
.end

etfuse noise: input-referred noise from 1 kHz to 100 MHz, an estimate from .noise
.include $ROOT/benches/frontend.spi

.control
* the latch sees out against diode, so that is the noise output; the input is the
* source in series with fuse 0
noise v(out,diode) vin dec 20 1k 100meg
set input_noise = "$&inoise_total"
set output_noise = "$&onoise_total"

* beside it, the output noise over the same band referred through the gain at 1 kHz,
* which is what a DC margin competes with at the latch
ac lin 1 1k 1k
let gain = abs((v(out) - v(diode)) / v(fin))
let noise_gain_db = db(gain)
let vn_uv = $input_noise * 1e6
let vn_dc_referred_uv = $output_noise / gain * 1e6
let output_noise_uv = $output_noise * 1e6
echo "vn_uv = $&vn_uv"
echo "vn_dc_referred_uv = $&vn_dc_referred_uv"
echo "output_noise_uv = $&output_noise_uv"
echo "noise_gain_db = $&noise_gain_db"
.endc
.end

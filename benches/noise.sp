etfuse noise: input-referred noise from 1 kHz to 100 MHz, an estimate from .noise
.include $ROOT/benches/frontend.spi

.control
* the latch sees out against diode, so that is the noise output
noise v(out,diode) vin dec 20 1k 100meg
set output_noise = "$&onoise_total"
set input_noise = "$&inoise_total"

* the output noise, integrated over the band, referred to the input through the gain
* at 1 kHz; ngspice's own inoise_total divides by the gain at each frequency, which
* grows without bound above the preamp's 6 MHz corner and is printed beside it
ac lin 1 1k 1k
let gain = abs((v(out) - v(diode)) / v(fin))
let noise_gain_db = db(gain)
let vn_uv = $output_noise / gain * 1e6
let output_noise_uv = $output_noise * 1e6
let inoise_total_uv = $input_noise * 1e6
echo "vn_uv = $&vn_uv"
echo "output_noise_uv = $&output_noise_uv"
echo "noise_gain_db = $&noise_gain_db"
echo "inoise_total_uv = $&inoise_total_uv"
.endc
.end

etfuse model blocks: transconductance, output conductance and DAC currents into a 0 V source from out to diode
.include $ROOT/benches/frontend.spi
.include $ROOT/benches/balance.spi
.include $ROOT/benches/held.spi

.control
* transconductance, 1 mV either side of the null
let level = $vnull + 1m
alter vin dc = $&level
op
let margin = v(ncom) - v(nref)
echo "margin_up = $&margin"
echo "current_up = $&i(vx)"
let level = $vnull - 1m
alter vin dc = $&level
op
let margin = v(ncom) - v(nref)
echo "margin_down = $&margin"
echo "current_down = $&i(vx)"
alter vin dc = $vnull

* output conductance, out 10 mV either side of diode
alter vx dc = 10m
op
echo "split_current_up = $&i(vx)"
alter vx dc = -10m
op
echo "split_current_down = $&i(vx)"
alter vx dc = 0

* every code, rounding unit on the dump as in a read
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  setplot const
  let bit4 = floor($code / 16)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit0 = $code - 2 * floor($code / 2)
  let level4 = bit4 * $supply
  let level3 = bit3 * $supply
  let level2 = bit2 * $supply
  let level1 = bit1 * $supply
  let level0 = bit0 * $supply
  alter vc4 dc = $&level4
  alter vc3 dc = $&level3
  alter vc2 dc = $&level2
  alter vc1 dc = $&level1
  alter vc0 dc = $&level0
  op
  echo "code_current$code = $&i(vx)"
end

* code 16 with the rounding unit on diode, as in calibration
alter vc4 dc = $supply
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vcr dc = $supply
op
echo "round_current = $&i(vx)"
.endc
.end

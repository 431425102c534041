etfuse trim: DC trip points with codes 16, 0 and 31 held, out held at diode
.include $ROOT/benches/frontend.spi
.include $ROOT/benches/balance.spi
.include $ROOT/benches/held.spi

.control
* The trip point of a code is the margin at which no current flows through Vx, so
* with Vx taken away out would settle on diode. Each code gets a coarse sweep of the
* input and a fine one across the zero crossing.
set window = 50m
foreach code 16 0 31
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

  * coarse crossing; a failed meas keeps its old value, so start from one it cannot give
  dc vin -$window $window 2m
  let v_cross = 1
  meas dc v_cross when i(vx)=0 cross=1
  if v_cross gt 0.5
    echo "Error: no trip point within $window of the null at code $code"
    quit 1
  end

  * fine sweep across it
  let fine_start = v_cross - 0.4m
  let fine_stop = v_cross + 0.4m
  dc vin $&fine_start $&fine_stop 20u
  let margin = v(ncom) - v(nref)
  let trip = 1
  meas dc trip find margin when i(vx)=0 cross=1
  if trip gt 0.5
    echo "Error: the fine sweep at code $code lost the trip point"
    quit 1
  end
  let trip_mv = trip * 1e3
  echo "trip_code{$code}_mv = $&trip_mv"
end
.endc
.end

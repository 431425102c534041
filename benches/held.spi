* etfuse front end with out held at diode, nulled at code 16
* Seq open and out held at diode, where the latch decides; the current through Vx is the preamp's
* and the DAC's imbalance
Vx out diode dc 0

.control
* null: the input at which no current flows through Vx, from two points of the nearly linear
* current and a check at the point found
op
let current_zero = i(vx)
set current_zero = $&current_zero
alter vin dc = 1m
op
let v_null = -1m * $current_zero / (i(vx) - $current_zero)
set vnull = $&v_null
let supply = v(vdd)
set supply = $&supply

* operating point at the null
alter vin dc = $vnull
op
let null_margin = v(ncom) - v(nref)
echo "null_margin = $&null_margin"
echo "null_current = $&i(vx)"
echo "null_out = $&v(out)"
if abs(i(vx)) > 1e-9
  echo "Error: the current through Vx is still $&i(vx) A at the null"
  quit 1
end
.endc

resistor divider, written by hand for tests/test_spice.py (test_divider_runs_in_ngspice)
.include $ROOT/tests/cases/divider_load.spice
.param rtop=1k rbot=1k
vin in 0 1.2
rtop in out {rtop}
xload out 0 load
.control
op
let vout = v(out)
print vout
let iin = -i(vin) * 1e6
echo "iin_ua = $&iin"
.endc
.end

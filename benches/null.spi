* etfuse front end: offset nulled at the input, out against diode
.control
* the input at which out meets diode
dc vin -30m 30m 0.1m
let split = v(out) - v(diode)
meas dc v_null when split=0
set offset_null = "$&v_null"
alter vin dc = $&v_null
op
.endc

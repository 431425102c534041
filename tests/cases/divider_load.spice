* lower leg of the divider, with its value from rbot, written by hand for tests/test_spice.py (test_divider_runs_in_ngspice)
.subckt load top bottom
rbot top bottom {rbot}
.ends

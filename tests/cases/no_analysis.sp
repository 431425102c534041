divider that never runs an analysis, written by hand for tests/test_spice.py (test_broken_deck_fails_in_ngspice)
vin in 0 1.2
rtop in out 1k
rbot out 0 1k
.control
echo "vout = 0.6"
quit
.endc
.end

RC transient for the read-path decks' end check, written by hand for tests/test_spice.py (test_read_family_end_check)
vin in 0 pulse(0 1 0 1n 1n 20n 40n)
rin in out 1k
cout out 0 1p
.control
set t_stop = "100n"
* cut
tran 1n $t_stop 0 5n
* end check
let last = length(time) - 1
let vout = v(out)[last]
echo "vout = $&vout"
.endc
.end

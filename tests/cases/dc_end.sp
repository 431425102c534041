DC sweep for the etfuse64 decks' end check, written by hand for tests/test_deck_ends.py
vsweep sweep 0 0
rload sweep 0 1k
.control
* sweep
* end check
let last = length(v(sweep)) - 1
let vlast = v(sweep)[last]
echo "vlast = $&vlast"
.endc
.end

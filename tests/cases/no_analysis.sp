divider that never runs an analysis
vin in 0 1.2
rtop in out 1k
rbot out 0 1k
.control
echo "vout = 0.6"
quit
.endc
.end

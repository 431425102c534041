* etfuse front end: fuse 0's branch balanced against the reference
.control
* rf0 is set so that the fuse branch drops what the reference does
op
let fuse_current = abs(i(vin))
let correction = (v(nref) - v(ncom)) / fuse_current
let rf0_balanced = 8k + correction
alter rf0 = $&rf0_balanced
.endc

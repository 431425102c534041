* eFuse: kit rsil neck in series with a stated blow model
.subckt efuse a b r_blown=50k blown=0 r_shift=0
* 0.5u x 6.1u: 100 ohm at 27 C, 70 ohm fast cold, 145 ohm slow hot
* the substrate terminal sits on b, which has no port of its own
XRneck a link b rsil w=0.5u l=6.1u b=0
Xblow link b efuse_blow r_blown={r_blown} blown={blown} r_shift={r_shift}
.ends efuse

* Blow model, since the kit has none: the link carries no resistance until it has
* conducted 8 mA or more for 1 us in all, then becomes r_blown and stays there.
* v(elapsed) counts that time at 1 V/us. Near 1 V the count keeps running on its own up
* to its clamp, so a link that starts to open never sticks halfway when its current falls.
* Every step is a tanh, which keeps ngspice's step control out of trouble. r_shift moves the
* intact link away from the neck's own value, so that a bench can set the plan's 50 and
* 200 ohm ends at any corner.
.subckt efuse_blow a b r_blown=50k blown=0 r_shift=0
Vprobe a link 0

* time above 8 mA
Bcount 0 elapsed I = 1u * max(0.5*(1+tanh((abs(i(Vprobe))-7.95m)/0.05m)),
+ 0.5*(1+tanh((v(elapsed)+1.2*{blown}-0.99)/2m))) * 0.5*(1-tanh((v(elapsed)+1.2*{blown}-1.1)/2m))
Celapsed elapsed 0 1p
Rhold elapsed 0 1e12

* link resistance
Bres link b V = i(Vprobe) * (1m + {r_shift} + {r_blown} * 0.5*(1+tanh((v(elapsed)+1.2*{blown}-1.02)/5m)))
.ends efuse_blow

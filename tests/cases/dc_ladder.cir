dc post: nine taps off the line from TAP1 to TAP9 by +2.01, -1.99, 0, +1.99, -2.01, 0 and +0.5 mV
vin vin 0 0
vtap1 tap1 0 0.5
vtap2 tap2 0 0.60201
vtap3 tap3 0 0.69801
vtap4 tap4 0 0.8
vtap5 tap5 0 0.90199
vtap6 tap6 0 0.99799
vtap7 tap7 0 1.1
vtap8 tap8 0 1.2005
vtap9 tap9 0 1.3

* folded current with its zeros on the straight line, 0.5 V to 1.3 V in 0.1 V steps
bdiff 0 sense i=1e-5*sin(31.41592653589793*(v(vin)-0.5))
vsense sense 0 0

.control
dc vin 0.45 1.35 1m
let idiff = vsense#branch
write amp_dc.raw v(vin) idiff v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9)
.endc
.end

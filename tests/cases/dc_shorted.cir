dc post: taps 2 and 3 shorted together at 0.6 V, so no sample lies between them
vin vin 0 0
vref1 ref1 0 0.3
vref2 ref2 0 0.6
vref3 ref3 0 0.6
vref4 ref4 0 0.9

* three crossings at 0.3025, 0.5950 and 0.9070 V, and a 10 uA tail read through its own 0 V source
bdiff 0 sense i=1e-5*(v(vin)-0.3025)*(v(vin)-0.5950)*(v(vin)-0.9070)
vsense sense 0 0
btail 0 tail i=1e-5
vtail tail 0 0

.control
dc vin 0 1.2 1m
let idiff = vsense#branch
let tail1 = vtail#branch
write amp_dc.raw v(vin) idiff tail1 v(ref1) v(ref2) v(ref3) v(ref4)
.endc
.end

dc post: the crossing at tap 3 is lost, leaving 0.3025 and 0.5950 V
vin vin 0 0
vref1 ref1 0 0.3
vref2 ref2 0 0.6
vref3 ref3 0 0.9

bdiff 0 sense i=1e-5*(v(vin)-0.3025)*(v(vin)-0.5950)*(1+v(vin)*v(vin))
vsense sense 0 0

.control
dc vin 0 1.2 1m
let idiff = vsense#branch
write amp_dc.raw v(vin) idiff v(ref1) v(ref2) v(ref3)
.endc
.end

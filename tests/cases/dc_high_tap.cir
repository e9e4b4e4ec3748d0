dc post: tap 3 at 1.7 V, above the lowest corner supply of 1.62 V on SKY130
vin vin 0 0
vref1 ref1 0 0.5
vref2 ref2 0 1.1
vref3 ref3 0 1.7

bdiff 0 sense i=1e-5*(v(vin)-0.5)*(v(vin)-1.1)*(v(vin)-1.7)
vsense sense 0 0

.control
dc vin 0 2.0 1m
let idiff = vsense#branch
write amp_dc.raw v(vin) idiff v(ref1) v(ref2) v(ref3)
.endc
.end

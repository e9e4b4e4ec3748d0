tran post: 5 MHz sine against nine taps, folded current of a late copy of the input
* case.inc sets the sine (centre, amplitude, damping) and the late copy's delay, a shift of every zero
* (offset) and of the zeros of tap 1 (low) and tap 9 (high). The taps sit 0.1 V apart from 0.82 V.
.include case.inc

vin vin 0 SIN({centre} {amplitude} 5meg 0 {damping} 0)
vlate late 0 SIN({centre} {amplitude} 5meg {delay} {damping} 0)
vtap1 tap1 0 0.82
vtap2 tap2 0 0.92
vtap3 tap3 0 1.02
vtap4 tap4 0 1.12
vtap5 tap5 0 1.22
vtap6 tap6 0 1.32
vtap7 tap7 0 1.42
vtap8 tap8 0 1.52
vtap9 tap9 0 1.62

* a sine of the input with a zero on every tap, held at its peaks half a step beyond the end taps; the
* shifts of the end zeros apply only within half a step of their taps
bshift shifted 0 v=v(late)-{offset}-(v(late)<0.87 ? {low} : 0)-(v(late)>1.57 ? {high} : 0)
bdiff 0 sense i=1e-5*(v(shifted)<0.77 ? -1 : (v(shifted)>1.67 ? 1 : sin(pi*(v(shifted)-0.82)/0.1)))
vsense sense 0 0

.control
tran 20p 250n 0 20p
let ifold = vsense#branch
write tran.raw v(vin) ifold v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9)
.endc
.end

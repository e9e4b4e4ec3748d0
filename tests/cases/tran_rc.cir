tran post: 5 MHz sine against nine taps, one 50 MHz pole before the fold and one after it
* ifold_input folds the input after an RC pole, ifold_output puts the same pole on the folded signal
* of the input. The taps sit 0.1 V apart from 0.82 V.

.func fold(x) {x < 0.77 ? -1 : (x > 1.67 ? 1 : sin(pi * (x - 0.82) / 0.1))}

vin vin 0 SIN(1.22 0.43 5meg 0 0 0)
vtap1 tap1 0 0.82
vtap2 tap2 0 0.92
vtap3 tap3 0 1.02
vtap4 tap4 0 1.12
vtap5 tap5 0 1.22
vtap6 tap6 0 1.32
vtap7 tap7 0 1.42
vtap8 tap8 0 1.52
vtap9 tap9 0 1.62

* 1 kOhm and 3.1831 pF put the pole at 50.000 MHz
rinput vin slow 1k
cinput slow 0 3.1831p
binput folded_slow 0 v=fold(v(slow))

boutput folded 0 v=fold(v(vin))
routput folded folded_late 1k
coutput folded_late 0 3.1831p

.control
tran 20p 250n 0 20p
let ifold_input = 1e-5 * v(folded_slow)
let ifold_output = 1e-5 * v(folded_late)
write tran.raw v(vin) ifold_input ifold_output v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9)
.endc
.end

tran post: 1 MHz sine against three taps, folded current with its zeros set for each half
* case.inc sets the parameters: the sine (centre, amplitude, delay of the folded current), the taps, the
* kick on ref2, and four zeros for the falling half (f1..f4) and four for the rising half (r1..r4)
.include case.inc

vin vin 0 SIN({centre} {amplitude} 1meg 0 0 0)
vlate late 0 SIN({centre} {amplitude} 1meg {delay} 0 0)
vref1 ref1 0 {ref1}
vref2 ref2 0 SIN({ref2} {kick} 3meg 0 0 0)
vref3 ref3 0 {ref3}

* the falling half runs from 250 ns to 750 ns, the rising half from 750 ns to 1250 ns
bdiff 0 sense i=1e-5*(time < 750n ?
+ (v(late)-{f1})*(v(late)-{f2})*(v(late)-{f3})*(v(late)-{f4}) :
+ (v(late)-{r1})*(v(late)-{r2})*(v(late)-{r3})*(v(late)-{r4}))
vsense sense 0 0

.control
tran 0.2n 1250n 0 0.2n
let ifold = vsense#branch
write tran.raw v(vin) ifold v(ref1) v(ref2) v(ref3)
.endc
.end

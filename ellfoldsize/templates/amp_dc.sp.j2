amp_dc: three_level_amp, VIN ramped against fixed references with 1 kOhm loads
* Written by ellfoldsize from {{ source }}.

VDD vdd 0 {vdd}
VSS vss 0 0

* references
VREF1 ref1 0 {{ refs[0] | num }}
VREF2 ref2 0 {{ refs[1] | num }}
VREF3 ref3 0 {{ refs[2] | num }}
VIN vin 0 {{ refs[1] | num }}

{% include 'amp_bias.sp.j2' %}

* loads, with current sense
VSENSEA vdd loada 0
RLOADA loada outa {{ load_ohm | num }}
VSENSEB vdd loadb 0
RLOADB loadb outb {{ load_ohm | num }}

XDUT vdd vss vin ref1 ref2 ref3 vbn vcn outa outb three_level_amp

.control
dc VIN {{ sweep[0] | num }} {{ sweep[1] | num }} {{ step_v | num }}
let idiff = i(vsensea) - i(vsenseb)
write amp_dc.raw v(vin) idiff v(ref1) v(ref2) v(ref3)
.endc

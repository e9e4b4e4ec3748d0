amp_dc: three_level_amp, VIN ramped against fixed references with 1 kOhm loads
* Written by ellfoldsize from {{ source }}.

VDD vdd 0 {vdd}
VSS vss 0 0

* references
VREF1 ref1 0 {{ refs[0] | num }}
VREF2 ref2 0 {{ refs[1] | num }}
VREF3 ref3 0 {{ refs[2] | num }}
VIN vin 0 {{ refs[1] | num }}

* cascoded tail bias, one tail current per source
IBIAS vdd vbn {{ tail_ua | num }}u
{% for index in range(tail.units) %}
XBT{{ loop.index }} nbias vbn vss vss {{ nmos }} W={{ tail.w | num }} L={{ tail.l | num }}
{% endfor %}
{% for index in range(cascode.units) %}
XBC{{ loop.index }} vbn vcn nbias vss {{ nmos }} W={{ cascode.w | num }} L={{ cascode.l | num }}
{% endfor %}
ICAS vdd vcn {{ tail_ua | num }}u
XBD vcn vcn vss vss {{ nmos }} W={{ diode.w | num }} L={{ diode.l | num }}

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

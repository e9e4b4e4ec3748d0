amp_dc: three_level_amp, VIN ramped against fixed references with 1 kOhm loads
* Written by ellfoldsize from {{ source }}.

VDD vdd 0 {vdd}
VSS vss 0 0

* references
VREF1 ref1 0 {{ refs[0] }}
VREF2 ref2 0 {{ refs[1] }}
VREF3 ref3 0 {{ refs[2] }}
VIN vin 0 {{ refs[1] }}

* cascoded tail bias, one tail current per source
IBIAS vdd vbn {{ tail_ua }}u
{% for unit in bias_tail %}
XBT{{ loop.index }} nbias vbn vss vss {{ nmos }} W={{ unit.w }} L={{ unit.l }}
{% endfor %}
{% for unit in bias_cascode %}
XBC{{ loop.index }} vbn vcn nbias vss {{ nmos }} W={{ unit.w }} L={{ unit.l }}
{% endfor %}
ICAS vdd vcn {{ tail_ua }}u
XBD vcn vcn vss vss {{ nmos }} W={{ diode.w }} L={{ diode.l }}

* loads, with current sense
VSENSEA vdd loada 0
RLOADA loada outa {{ load_ohm }}
VSENSEB vdd loadb 0
RLOADB loadb outb {{ load_ohm }}

XDUT vdd vss vin ref1 ref2 ref3 vbn vcn outa outb three_level_amp

.control
dc VIN {{ sweep[0] }} {{ sweep[1] }} {{ step_v }}
let idiff = i(vsensea) - i(vsenseb)
write amp_dc.raw v(vin) idiff v(ref1) v(ref2) v(ref3)
.endc

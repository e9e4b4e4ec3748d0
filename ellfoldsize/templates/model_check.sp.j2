model_check: {{ stages | length }} three_level_amp cells on fixed taps, VIN ramped, 1 kOhm loads on the folded outputs
* Written by ellfoldsize from {{ source }} for {{ corner.name }} ({{ corner.process }}, {{ corner.vdd | num }} V, {{ corner.temp | num }} C).
{{ library }}
.include {{ cell }}
.temp {{ corner.temp | num }}
.param vdd={{ corner.vdd | num }}

VDD vdd 0 {vdd}
VSS vss 0 0
VIN vin 0 {{ sweep[0] | num }}

* taps
{% for tap in taps %}
VTAP{{ loop.index }} tap{{ loop.index }} 0 {{ tap | num }}
{% endfor %}

{% include 'amp_bias.sp.j2' %}

* folded outputs, with current sense
VSENSEP vdd loadp 0
RLOADP loadp ifp {{ load_ohm | num }}
VSENSEN vdd loadn 0
RLOADN loadn ifn {{ load_ohm | num }}

{% for stage in stages %}
XA{{ loop.index }} vdd vss vin {{ stage.refs | join(' ') }} vbn vcn {{ stage.outputs | join(' ') }} three_level_amp
{% endfor %}

.control
dc VIN {{ sweep[0] | num }} {{ sweep[1] | num }} {{ step_v | num }}
let ifold = i(vsensep) - i(vsensen)
write model_check.raw v(vin) ifold
.endc
.end

block_check: folding block of three amplifiers on ideal taps, VIN ramped, 1 kOhm loads on the folded outputs
* Written by ellfoldsize from a {{ kit }} configuration for {{ corner.name }} ({{ corner.process }}, {{ corner.vdd | num }} V, {{ corner.temp | num }} C).
{{ library }}
.temp {{ corner.temp | num }}
.param vdd={{ corner.vdd | num }}
{% for amp in amps %}

.subckt amp{{ loop.index }} vin ref1 ref2 ref3 vbn vcn outa outb vss
{% for device in amp %}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ nmos }} W={{ device.w | num }}{{ suffix }} L={{ device.l | num }}{{ suffix }}
{% endfor %}
.ends amp{{ loop.index }}
{% endfor %}

VDD vdd 0 {vdd}
VSS vss 0 0
VIN vin 0 {{ sweep[0] | num }}

* taps
{% for tap in taps %}
VTAP{{ loop.index }} tap{{ loop.index }} 0 {{ tap | num }}
{% endfor %}

* cascoded reference of the tail mirrors
IBIAS vdd vbn {{ bias_ua | num }}u
XBT nbias vbn vss vss {{ nmos }} W={{ reference.tail.w | num }}{{ suffix }} L={{ reference.tail.l | num }}{{ suffix }}
XBC vbn vcn nbias vss {{ nmos }} W={{ reference.cascode.w | num }}{{ suffix }} L={{ reference.cascode.l | num }}{{ suffix }}
ICAS vdd vcn {{ bias_ua | num }}u
XBD vcn vcn vss vss {{ nmos }} W={{ reference.diode.w | num }}{{ suffix }} L={{ reference.diode.l | num }}{{ suffix }}

* folded outputs, with current sense
VSENSEP vdd loadp 0
RLOADP loadp ifp {{ load_ohm | num }}
VSENSEN vdd loadn 0
RLOADN loadn ifn {{ load_ohm | num }}

{% for stage in stages %}
XA{{ loop.index }} vin {{ stage.refs | join(' ') }} vbn vcn {{ stage.outputs | join(' ') }} vss amp{{ loop.index }}
{% endfor %}

.control
dc VIN {{ sweep[0] | num }} {{ sweep[1] | num }} {{ step_v | num }}
let ifold = i(vsensep) - i(vsensen)
write block_check.raw v(vin) ifold
.endc
.end

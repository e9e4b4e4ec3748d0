block_check: {{ stages | length }} three-level amplifiers on ideal taps, VIN ramped, 1 kOhm loads on the folded outputs
* Written by ellfoldsize from a {{ kit }} configuration for {{ corner.name }} ({{ corner.process }}, {{ corner.vdd | num }} V, {{ corner.temp | num }} C).
{{ library }}
.temp {{ corner.temp | num }}
.param vdd={{ corner.vdd | num }}
{% for amp in amps %}

.subckt amp{{ loop.index }} vin ref1 ref2 ref3 {{ amp.gates | join(' ') }} outa outb {{ amp.rail }}
{% for device in amp.devices %}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ amp.model }} W={{ device.w | num }}{{ suffix }} L={{ device.l | num }}{{ suffix }} {{ junctions(kit, device.w) }}
{% endfor %}
.ends amp{{ loop.index }}
{% endfor %}

VDD vdd 0 {vdd}
VSS vss 0 0
VIN vin 0 {{ sweep[0] | num }}

* taps
{% for tap in taps %}
{% if anchor is none %}
VTAP{{ loop.index }} tap{{ loop.index }} 0 {{ tap | num }}
{% else %}
VTAP{{ loop.index }} tap{{ loop.index }} vin {{ (tap - anchor) | num }}
{% endif %}
{% endfor %}
{% for polarity, rail, sources in (("nmos", "vdd", ("vdd vbn", "vdd vcn")), ("pmos", "vss", ("vbp vss", "vcp vss"))) %}
{% if references[polarity] %}
{% set reference = references[polarity] %}

* cascoded reference of the {{ polarity | upper }} tail mirrors, fed from {{ rail | upper }}
IBIAS{{ polarity[0] | upper }} {{ sources[0] }} {{ reference.current | num }}u
ICAS{{ polarity[0] | upper }} {{ sources[1] }} {{ reference.current | num }}u
{% for device in reference.devices %}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ nmos if polarity == "nmos" else pmos }} W={{ device.w | num }}{{ suffix }} L={{ device.l | num }}{{ suffix }} {{ junctions(kit, device.w) }}
{% endfor %}
{% endif %}
{% endfor %}

* folded outputs, with current sense
{% if references.nmos %}
VSENSEP vdd loadp 0
RLOADP loadp ifp {{ load_ohm | num }}
VSENSEN vdd loadn 0
RLOADN loadn ifn {{ load_ohm | num }}
{% endif %}
{% if references.pmos %}
RLOADPS ifps loadps {{ load_ohm | num }}
VSENSEPS loadps 0 0
RLOADNS ifns loadns {{ load_ohm | num }}
VSENSENS loadns 0 0
{% endif %}

{% for stage in stages %}
XA{{ loop.index }} vin {{ stage.refs | join(' ') }} {{ stage.gates | join(' ') }} {{ stage.outputs | join(' ') }} {{ stage.rail }} amp{{ loop.index }}
{% endfor %}

.control
dc VIN {{ sweep[0] | num }} {{ sweep[1] | num }} {{ step_v | num }}
let ifold = {{ folded }}
write {{ raw }} {{ (['v(vin)', 'ifold'] + saved) | join(' ') }}
.endc
.end

ac: folding block, small signal on VIN biased at each of the nine taps in turn, 1 kOhm loads
* Written by ellfoldsize from {{ source }}.
{% include 'block_sources.sp.j2' %}

* the control block moves the DC level onto each tap in turn
VIN vin 0 DC {{ taps_v[0] | num }} AC 1

XDUT {{ dut | join(' ') }} folding_block

.control
save {{ saved | join(' ') }}

* tap voltages
op
{% for tap in taps %}
let bias{{ loop.index }} = {{ tap }}
set bias{{ loop.index }} = $&bias{{ loop.index }}
{% endfor %}

* one sweep per tap
{% for tap in taps %}
alter @vin[dc] = $bias{{ loop.index }}
ac dec {{ points }} {{ start_hz | num }} {{ stop_hz | num }}
let ifold{{ loop.index }} = {{ folded }}
{% endfor %}

* The raw file must hold one plot, so every sweep is copied into the last one. The tap voltages come
* from the op plot at full precision, because $& rounds to six digits.
setplot ac{{ taps | length }}
{% for tap in taps %}
{% if not loop.last %}
let ifold{{ loop.index }} = ac{{ loop.index }}.ifold{{ loop.index }}
{% endif %}
let bias{{ loop.index }} = 0 * frequency + op1.bias{{ loop.index }}
{% endfor %}
write {{ raw }} {% for tap in taps %}ifold{{ loop.index }} {% endfor %}{% for tap in taps %}bias{{ loop.index }} {% endfor %}

{% if probes %}

* operating point of the probed tap
alter @vin[dc] = $bias{{ probe_tap }}
op
{% for name, terms in probes.items() %}
let {{ name }} = 0
{% for term in terms %}
let {{ name }} = {{ name }} + {{ term }}
{% endfor %}
{% endfor %}
write {{ probe_raw }} {{ probes | join(' ') }}

{% endif %}
.endc
.end

dc: folding block, VIN {{ 'ramped as a slow transient' if form == 'short' else 'swept by .dc' }} over the taps and three steps beyond, 1 kOhm loads
* Written by ellfoldsize from {{ source }}.
{% include 'block_sources.sp.j2' %}

{% if form == 'short' %}
VIN vin 0 PWL(0 {{ sweep[0] | num }} {{ ramp_us | num }}u {{ sweep[1] | num }})
{% else %}
VIN vin 0 {{ sweep[0] | num }}
{% endif %}

XDUT {{ dut | join(' ') }} folding_block

.control
save {{ saved | join(' ') }}
{% if form == 'short' %}
tran {{ step_ns | num }}n {{ ramp_us | num }}u 0 {{ step_ns | num }}n
{% else %}
dc VIN {{ sweep[0] | num }} {{ sweep[1] | num }} {{ step_v | num }}
{% endif %}
let ifold = {{ folded }}
let idd = -i(vdd)
{% for tail in tails %}
let tail{{ loop.index }} = {{ tail | join(' + ') }}
{% endfor %}
write {{ raw }} v(vin) ifold idd {{ taps | join(' ') }} {% for tail in tails %}tail{{ loop.index }} {% endfor %}

.endc
.end

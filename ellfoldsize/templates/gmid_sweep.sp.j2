* gm/ID table sweep: {{ model }} at {{ corner.name }} ({{ corner.process }}, {{ corner.temp | num }} C)
* Written by ellfoldsize; run again with `make tables`.
{{ library }}
.temp {{ corner.temp | num }}

VG g 0 0
VD d 0 0
VB b 0 0
{% for length in lengths %}
X{{ loop.index }} d g 0 b {{ model }} W={{ width | num }}{{ suffix }} L={{ length | num }}{{ suffix }} {{ junctions(kit, width) }}
{% endfor %}

.control
save v(g) v(d)
{% for length in lengths %}
{% set instance = loop.index %}
save{% for name in op_names %} @{{ prefix }}.x{{ instance }}.{{ inner }}[{{ name }}]{% endfor %}

{% endfor %}
{% for vsb in vsb_values %}
alter VB dc = {{ (-sign * vsb) | num }}
dc VG 0 {{ (sign * max_vgs) | num }} {{ (sign * vgs_step) | num }} VD 0 {{ (sign * max_vgs) | num }} {{ (sign * vds_step) | num }}
write sweep_{{ loop.index0 }}.raw
dc VG 0 {{ (sign * max_vgs) | num }} {{ (sign * vgs_step) | num }} VD 0 {{ (sign * vds_fine_max) | num }} {{ (sign * vds_fine_step) | num }}
write sweep_fine_{{ loop.index0 }}.raw
{% endfor %}
.endc
.end

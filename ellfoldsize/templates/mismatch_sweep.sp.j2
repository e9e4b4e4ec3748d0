* Mismatch sweep: {{ model }}, L = {{ length | num }} um, at {{ corner.name }} ({{ corner.process }}, {{ corner.temp | num }} C)
* Written by ellfoldsize; run again with `ellfoldsize mismatch`.
{{ library }}
.option seed={{ seed }}
.temp {{ corner.temp | num }}

* decade of the current per um of width, in uA, as a voltage
VJ j 0 {{ decades[0] | num }}

* Each device is held at a fixed drain voltage, and F returns its drain current to the gate node,
* so the gate settles where the drain current equals the current that B feeds in. The gate starts
* near its threshold, because from 0 V an SG13G2 gate settles far negative, where its tunnelling
* current balances the loop.
{% for device in devices %}
B{{ device.number }} 0 g{{ device.number }} I = {{ (device.width * 1e-6) | num }} * pow(10, v(j))
VD{{ device.number }} d{{ device.number }} 0 {{ vds | num }}
F{{ device.number }} g{{ device.number }} 0 VD{{ device.number }} -1
X{{ device.number }} d{{ device.number }} g{{ device.number }} 0 0 {{ model }} W={{ device.width | num }}{{ suffix }} L={{ length | num }}{{ suffix }} {{ junctions(kit, device.width) }}
.nodeset v(g{{ device.number }})={{ guess | num }}
{% endfor %}

.control
save all
{% for number in probes %}
save{% for name in op_names %} @{{ prefix }}.x{{ number }}.{{ inner }}[{{ name }}]{% endfor %}

{% endfor %}
* the sweep carries each solution on to the next current
dc VJ {{ decades[0] | num }} {{ decades[1] | num }} {{ decades[2] | num }}
write mismatch.raw
.endc
.end

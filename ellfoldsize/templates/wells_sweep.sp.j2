* well junctions of {{ kit }} at {{ corner.name }} ({{ corner.process }}, {{ corner.temp | num }} C)
* Written by ellfoldsize; run again with `make tables`.
{% for line in setup %}
{{ line }}
{% endfor %}
.temp {{ corner.temp | num }}

{% for device in devices %}
V{{ device.node }} {{ device.node }} 0 dc 0 ac 1
{{ device.line }}
{% endfor %}

.control
setplot new
set wells = $curplot
let bias = vector({{ biases | length }})
{% for device in devices %}
let c_{{ device.node }} = vector({{ biases | length }})
{% endfor %}
{% for bias in biases %}
{% set index = loop.index0 %}
{% for device in devices %}
alter V{{ device.node }} dc = {{ (device.sign * bias) | num }}
{% endfor %}
ac lin 1 {{ frequency | num }} {{ frequency | num }}
{% for device in devices %}
let {{ '{$wells}' }}.c_{{ device.node }}[{{ index }}] = -imag(i(v{{ device.node }})) / (2 * pi * {{ frequency | num }})
{% endfor %}
let {{ '{$wells}' }}.bias[{{ index }}] = {{ bias | num }}
destroy
{% endfor %}
setplot $wells
write wells.raw bias{% for device in devices %} c_{{ device.node }}{% endfor %}

.endc
.end

* folding_block: three three-level folding amplifiers on one poly ladder, with their high-swing cascode bias, for {{ kit }}
* Written by ellfoldsize from {{ source }}; edit the design file, not this netlist.
{% for cell in cells %}

.subckt {{ cell.name }} {{ cell.ports | join(' ') }}
{% for unit in cell.units %}
X{{ unit.name }} {{ unit.drain }} {{ unit.gate }} {{ unit.source }} {{ unit.bulk }} {{ unit.model }} W={{ unit.w | num }}{{ suffix }} L={{ unit.l | num }}{{ suffix }} {{ junctions(kit, unit.w) }}
{% endfor %}
{% for resistor in cell.resistors %}
X{{ resistor.name }} {{ resistor.top }} {{ resistor.bottom }} {{ resistor.body }} {{ resistor.model }} l={{ resistor.l | num }}{{ suffix }}{{ '' if resistor.w is none else ' w=%g%s' % (resistor.w, suffix) }}
{% endfor %}
.ends {{ cell.name }}
{% endfor %}

.subckt folding_block {{ ports | join(' ') }}
XLADDER {{ ladder_ports | join(' ') }} ladder
XBIAS {{ bias_ports | join(' ') }} bias
{% for amp in amps %}
{{ amp.instance }} {{ amp.nets | join(' ') }} {{ amp.cell }}
{% endfor %}
.ends folding_block

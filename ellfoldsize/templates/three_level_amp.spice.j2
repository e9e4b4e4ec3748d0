* three_level_amp: three-level folding amplifier for {{ kit }}
* Written by ellfoldsize from {{ source }}; edit the design file, not this netlist.
.subckt three_level_amp {{ ports | join(' ') }}
{% for unit in units %}
X{{ unit.name }} {{ unit.drain }} {{ unit.gate }} {{ unit.source }} VSS {{ nmos }} W={{ unit.w | num }} L={{ unit.l | num }} {{ junctions(kit, unit.w) }}
{% endfor %}
.ends three_level_amp

* cascoded tail bias, one tail current per source
IBIAS vdd vbn {{ tail_ua | num }}u
{% for index in range(tail.units) %}
XBT{{ loop.index }} nbias vbn vss vss {{ nmos }} W={{ tail.w | num }} L={{ tail.l | num }} {{ junctions(kit, tail.w) }}
{% endfor %}
{% for index in range(cascode.units) %}
XBC{{ loop.index }} vbn vcn nbias vss {{ nmos }} W={{ cascode.w | num }} L={{ cascode.l | num }} {{ junctions(kit, cascode.w) }}
{% endfor %}
ICAS vdd vcn {{ tail_ua | num }}u
XBD vcn vcn vss vss {{ nmos }} W={{ diode.w | num }} L={{ diode.l | num }} {{ junctions(kit, diode.w) }}

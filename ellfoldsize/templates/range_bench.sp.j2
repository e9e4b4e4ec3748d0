range_bench: {{ cell }} with every tap tied to VIN, swept from {{ sweep_start | num }} V past the supply with 1 kOhm loads
* Written by ellfoldsize from {{ source }} for {{ corner }}.
.include {{ header }}
.include {{ netlist }}

VDD vdd 0 {vdd}
VSS vss 0 0
VIN vin 0 {{ sweep_start | num }}

* every tap on VIN, so the ladder carries no current; with only its ends tied, the gate leakage of the
* SG13G2 pairs at 2.4 V pulled TAP2 2.5 mV off VIN through the ladder
{% for index in range(1, 10) %}
VTAP{{ index }} tap{{ index }} vin 0
{% endfor %}

* the block's own bias, fed from VDD
IBIAS vdd ibias {{ ibias_ua | num }}u

* loads
RLOADP vdd ifp {{ load_ohm | num }}
RLOADN vdd ifn {{ load_ohm | num }}
{% if sourced %}
RLOADPS ifps vss {{ load_ohm | num }}
RLOADNS ifns vss {{ load_ohm | num }}
{% endif %}

XDUT {{ dut | join(' ') }} {{ cell }}

.control
save {{ vectors | join(' ') }}
dc VIN {{ sweep_start | num }} {{ sweep_end | num }} {{ step_v | num }}
write {{ raw }}
.endc
.end

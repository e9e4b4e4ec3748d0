range_bench: {{ cell }} with every reference tied to VIN, swept from 0 V past the supply with 1 kOhm loads
* Written by ellfoldsize from {{ source }} for {{ corner }}.
.include {{ header }}
.include {{ netlist }}

VDD vdd 0 {vdd}
VSS vss 0 0
VIN vin 0 0

{% include 'amp_bias.sp.j2' %}

* loads
RLOADA vdd outa {{ load_ohm | num }}
RLOADB vdd outb {{ load_ohm | num }}

XDUT vdd vss vin vin vin vin vbn vcn outa outb {{ cell }}

.control
save {{ vectors | join(' ') }}
dc VIN 0 {{ sweep_end | num }} {{ step_v | num }}
write {{ raw }}
.endc
.end

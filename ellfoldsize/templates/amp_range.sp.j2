amp_range: three_level_amp with every reference tied to VIN, swept past the supply with 1 kOhm loads
* Written by ellfoldsize from {{ source }} for {{ corner.name }} ({{ corner.process }}, {{ corner.vdd | num }} V, {{ corner.temp | num }} C).
{{ library }}
.include {{ cell }}
.temp {{ corner.temp | num }}
.param vdd={{ corner.vdd | num }}

VDD vdd 0 {vdd}
VSS vss 0 0
VIN vin 0 0

{% include 'amp_bias.sp.j2' %}

* loads
RLOADA vdd outa {{ load_ohm | num }}
RLOADB vdd outb {{ load_ohm | num }}

XDUT vdd vss vin vin vin vin vbn vcn outa outb three_level_amp

.control
save {{ vectors | join(' ') }}
dc VIN 0 {{ sweep_end | num }} {{ step_v | num }}
write amp_range.raw
.endc
.end

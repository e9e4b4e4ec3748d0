tran: folding block, full-span {{ frequency_mhz | num }} MHz sine on VIN, 1 kOhm loads
* Written by ellfoldsize from {{ source }}.
{% include 'block_sources.sp.j2' %}

* centred on the ladder, reaching three steps beyond TAP1 and TAP9
VIN vin 0 SIN({{ centre | num }} {{ amplitude | num }} {{ frequency_mhz | num }}meg 0 0 0)

XDUT {{ dut | join(' ') }} folding_block

.control
save {{ saved | join(' ') }}
tran {{ step_ps | num }}p {{ stop_ns | num }}n 0 {{ step_ps | num }}p
let ifold = {{ folded }}
write {{ raw }} v(vin) ifold {{ taps | join(' ') }}
.endc
.end

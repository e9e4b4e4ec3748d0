VDD vdd 0 {vdd}
VSS vss 0 0

* ladder ends, held across corners; the ladder current stays out of VDD
VTAP1 tap1 0 {{ taps_v[0] | num }}
VTAP9 tap9 0 {{ taps_v[-1] | num }}

* bias reference, fed from VDD
IBIAS vdd ibias {{ ibias_ua | num }}u

* loads, with current sense
VSENSEP vdd loadp 0
RLOADP loadp ifp {{ load_ohm | num }}
VSENSEN vdd loadn 0
RLOADN loadn ifn {{ load_ohm | num }}
{% if sourced | default(false) %}

* loads of the PMOS amplifiers' outputs, to VSS, with current sense
RLOADPS ifps loadps {{ load_ohm | num }}
VSENSEPS loadps vss 0
RLOADNS ifns loadns {{ load_ohm | num }}
VSENSENS loadns vss 0
{% endif %}

* folding_block reduced to one unit per device group, for the netlist checks of tests/test_block.py
* The ladder is drawn in full. Each fault case of the test edits a copy of this text.

.subckt folding_amp1 VSS VIN REF1 REF2 REF3 VBN VCN OUTA OUTB
XMT_1 T VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.95 L=4 AS=0.5655 AD=0.5655 PS=4.48 PD=4.48
XMC_1 S0 VCN T VSS sky130_fd_pr__nfet_01v8 W=2.18 L=1 AS=0.6322 AD=0.6322 PS=4.94 PD=4.94
XMB1_1 SR VIN S0 VSS sky130_fd_pr__nfet_01v8 W=14.39 L=0.5 AS=4.1731 AD=4.1731 PS=29.36 PD=29.36
XMB2_1 SL REF2 S0 VSS sky130_fd_pr__nfet_01v8 W=14.39 L=0.5 AS=4.1731 AD=4.1731 PS=29.36 PD=29.36
XML1_1 OUTA VIN SL VSS sky130_fd_pr__nfet_01v8 W=16.15 L=0.15 AS=4.6835 AD=4.6835 PS=32.88 PD=32.88
XML2_1 OUTB REF1 SL VSS sky130_fd_pr__nfet_01v8 W=16.15 L=0.15 AS=4.6835 AD=4.6835 PS=32.88 PD=32.88
XMU1_1 OUTA VIN SR VSS sky130_fd_pr__nfet_01v8 W=16.15 L=0.15 AS=4.6835 AD=4.6835 PS=32.88 PD=32.88
XMU2_1 OUTB REF3 SR VSS sky130_fd_pr__nfet_01v8 W=16.15 L=0.15 AS=4.6835 AD=4.6835 PS=32.88 PD=32.88
.ends folding_amp1

.subckt folding_amp2 VSS VIN REF1 REF2 REF3 VBN VCN OUTA OUTB
XMT_1 T VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.95 L=4 AS=0.5655 AD=0.5655 PS=4.48 PD=4.48
XMC_1 S0 VCN T VSS sky130_fd_pr__nfet_01v8 W=2.18 L=1 AS=0.6322 AD=0.6322 PS=4.94 PD=4.94
XMB1_1 SR VIN S0 VSS sky130_fd_pr__nfet_01v8 W=14.39 L=0.5 AS=4.1731 AD=4.1731 PS=29.36 PD=29.36
XMB2_1 SL REF2 S0 VSS sky130_fd_pr__nfet_01v8 W=14.39 L=0.5 AS=4.1731 AD=4.1731 PS=29.36 PD=29.36
XML1_1 OUTA VIN SL VSS sky130_fd_pr__nfet_01v8 W=16.15 L=0.15 AS=4.6835 AD=4.6835 PS=32.88 PD=32.88
XML2_1 OUTB REF1 SL VSS sky130_fd_pr__nfet_01v8 W=16.15 L=0.15 AS=4.6835 AD=4.6835 PS=32.88 PD=32.88
XMU1_1 OUTA VIN SR VSS sky130_fd_pr__nfet_01v8 W=16.15 L=0.15 AS=4.6835 AD=4.6835 PS=32.88 PD=32.88
XMU2_1 OUTB REF3 SR VSS sky130_fd_pr__nfet_01v8 W=16.15 L=0.15 AS=4.6835 AD=4.6835 PS=32.88 PD=32.88
.ends folding_amp2

.subckt folding_amp3 VSS VIN REF1 REF2 REF3 VBN VCN OUTA OUTB
XMT_1 T VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.95 L=4 AS=0.5655 AD=0.5655 PS=4.48 PD=4.48
XMC_1 S0 VCN T VSS sky130_fd_pr__nfet_01v8 W=2.18 L=1 AS=0.6322 AD=0.6322 PS=4.94 PD=4.94
XMB1_1 SR VIN S0 VSS sky130_fd_pr__nfet_01v8 W=14.39 L=0.5 AS=4.1731 AD=4.1731 PS=29.36 PD=29.36
XMB2_1 SL REF2 S0 VSS sky130_fd_pr__nfet_01v8 W=14.39 L=0.5 AS=4.1731 AD=4.1731 PS=29.36 PD=29.36
XML1_1 OUTA VIN SL VSS sky130_fd_pr__nfet_01v8 W=16.15 L=0.15 AS=4.6835 AD=4.6835 PS=32.88 PD=32.88
XML2_1 OUTB REF1 SL VSS sky130_fd_pr__nfet_01v8 W=16.15 L=0.15 AS=4.6835 AD=4.6835 PS=32.88 PD=32.88
XMU1_1 OUTA VIN SR VSS sky130_fd_pr__nfet_01v8 W=16.15 L=0.15 AS=4.6835 AD=4.6835 PS=32.88 PD=32.88
XMU2_1 OUTB REF3 SR VSS sky130_fd_pr__nfet_01v8 W=16.15 L=0.15 AS=4.6835 AD=4.6835 PS=32.88 PD=32.88
.ends folding_amp3

.subckt bias VDD VSS IBIAS VCN
XMRT_1 NREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.95 L=4 AS=0.5655 AD=0.5655 PS=4.48 PD=4.48
XMRC_1 IBIAS VCN NREF VSS sky130_fd_pr__nfet_01v8 W=2.18 L=1 AS=0.6322 AD=0.6322 PS=4.94 PD=4.94
XMKT_1 NP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.95 L=4 AS=0.5655 AD=0.5655 PS=4.48 PD=4.48
XMP1_1 NP NP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMP2_1 VCN NP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMD_1 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=1.17 L=4.03 AS=0.3393 AD=0.3393 PS=2.92 PD=2.92
.ends bias

.subckt ladder TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 VSS
XR1_1 TAP1 N1_1 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR1_2 N1_1 N1_2 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR1_3 N1_2 N1_3 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR1_4 N1_3 TAP2 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR2_1 TAP2 N2_1 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR2_2 N2_1 N2_2 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR2_3 N2_2 N2_3 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR2_4 N2_3 TAP3 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR3_1 TAP3 N3_1 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR3_2 N3_1 N3_2 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR3_3 N3_2 N3_3 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR3_4 N3_3 TAP4 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR4_1 TAP4 N4_1 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR4_2 N4_1 N4_2 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR4_3 N4_2 N4_3 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR4_4 N4_3 TAP5 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR5_1 TAP5 N5_1 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR5_2 N5_1 N5_2 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR5_3 N5_2 N5_3 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR5_4 N5_3 TAP6 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR6_1 TAP6 N6_1 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR6_2 N6_1 N6_2 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR6_3 N6_2 N6_3 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR6_4 N6_3 TAP7 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR7_1 TAP7 N7_1 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR7_2 N7_1 N7_2 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR7_3 N7_2 N7_3 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR7_4 N7_3 TAP8 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR8_1 TAP8 N8_1 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR8_2 N8_1 N8_2 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR8_3 N8_2 N8_3 VSS sky130_fd_pr__res_high_po_0p69 l=1
XR8_4 N8_3 TAP9 VSS sky130_fd_pr__res_high_po_0p69 l=1
.ends ladder

.subckt folding_block VDD VSS VIN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 IBIAS IFP IFN
XLADDER TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 VSS ladder
XBIAS VDD VSS IBIAS VCN bias
XA1 VSS VIN TAP1 TAP2 TAP3 IBIAS VCN IFN IFP folding_amp1
XA2 VSS VIN TAP4 TAP5 TAP6 IBIAS VCN IFP IFN folding_amp2
XA3 VSS VIN TAP7 TAP8 TAP9 IBIAS VCN IFN IFP folding_amp3
.ends folding_block

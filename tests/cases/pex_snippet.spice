* three_level_amp, extracted by Magic: a few of its cards, for the test of the junction fixture's extractor
.subckt three_level_amp VDD VSS VIN REF1 REF2 REF3 VBN VCN OUTA OUTB
X0 sr REF3 OUTB VSS sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=0.15
X2 s0 VIN sr VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58
+ as=2.9 ps=20.58 w=10 l=0.5
X11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=54.52 ps=384.12 w=10 l=0.5
Cw0 OUTA OUTB 2.28816e-14
.ends

* folding_block with its ladder, a VCN node and loads on the outputs, but no amplifiers
.subckt folding_block VDD VSS VIN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 IBIAS IFP IFN
R1 TAP1 TAP2 4k
R2 TAP2 TAP3 4k
R3 TAP3 TAP4 4k
R4 TAP4 TAP5 4k
R5 TAP5 TAP6 4k
R6 TAP6 TAP7 4k
R7 TAP7 TAP8 4k
R8 TAP8 TAP9 4k
RBN IBIAS VSS 100k
RCN IBIAS VCN 10k
RCS VCN VSS 100k
RP IFP VSS 100k
RN IFN VSS 100k
.ends folding_block

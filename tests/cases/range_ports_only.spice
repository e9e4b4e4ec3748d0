* folding_block with two ports only, which the range bench can't instantiate
.subckt folding_block VDD VSS
R1 VDD VSS 1k
.ends folding_block

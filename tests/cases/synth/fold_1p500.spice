* one n device of W = 1.500 um, for folding
.subckt fold_1p500 A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.500 l=0.5
XM2 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends

* one n device of W = 3.010 um, for folding
.subckt fold_3p010 A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.010 l=0.5
XM2 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends

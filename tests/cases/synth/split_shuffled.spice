* the same two n devices in the other order
.subckt split A B Y Z VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN2 VDD B Z VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XN1 VSS A Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends

* three-input NAND, series chain listed top down
.subckt nand3 A B C Y VDD VSS
XN1 Y A n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
XN2 n1 B n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
XN3 n2 C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
XP1 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP2 Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP3 Y C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends

* the same NAND with its devices listed in another order and turned
.subckt nand3 A B C Y VDD VSS
XP3 Y C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN3 VSS C n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
XP1 VDD A Y VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN1 n1 A Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
XP2 Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN2 n2 B n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
.ends

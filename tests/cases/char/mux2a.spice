* ep_gdi_mux2a, extracted-like netlist of the port tests
*.PININFO A0:I A1:I S:I S_N:I Y:O VDD:P VSS:G
.subckt ep_gdi_mux2a A0 A1 S S_N Y VDD VSS
X0 Y S A0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X1 Y S_N A0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X2 A1 S Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X3 A1 S_N Y VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends

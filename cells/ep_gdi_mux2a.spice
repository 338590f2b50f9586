* ep_gdi_mux2a: GDI mux with auxiliary transistors, Y = S ? A1 : A0
*.PININFO A0:I A1:I S:I S_N:I Y:O VDD:P VSS:G
.subckt ep_gdi_mux2a A0 A1 S S_N Y VDD VSS
XMn Y S A1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XMp Y S A0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMa1 Y S_N A1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMa2 Y S_N A0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
.ends

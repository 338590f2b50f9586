* ep_gdi_mux2: plain GDI mux, Y = S ? A1 : A0 with reduced swing
*.PININFO A0:I A1:I S:I Y:O VDD:P VSS:G
.subckt ep_gdi_mux2 A0 A1 S Y VDD VSS
XMn Y S A1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XMp Y S A0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends

* ep_gdi_mux2: plain GDI mux, Y = S ? A1 : A0 with reduced swing
*.PININFO A0:I A1:I S:I Y:O VDD:P VSS:G
* Sizes: the same GDI core as ep_gdi_mux2a (W 1.0 um, L 0.5 um), so that
* the two cells differ only by the auxiliary pair in the swing comparison.
.subckt ep_gdi_mux2 A0 A1 S Y VDD VSS
XMn Y S A1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XMp Y S A0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends

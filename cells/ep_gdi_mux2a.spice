* ep_gdi_mux2a: GDI mux with auxiliary transistors, Y = S ? A1 : A0
*.PININFO A0:I A1:I S:I S_N:I Y:O VDD:P VSS:G
* Sizes: L 0.5 um is the thick-oxide minimum. The GDI core XMn and XMp is
* W 1.0 um, the width of the plan's level table. The auxiliary pair has
* the same width, so that each input sees a transmission gate whose two
* halves are equal and the settled level does not depend on which half
* conducts more. S and S_N must be complementary.
.subckt ep_gdi_mux2a A0 A1 S S_N Y VDD VSS
XMn Y S A1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XMp Y S A0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMa1 Y S_N A1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMa2 Y S_N A0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
.ends

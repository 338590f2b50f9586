* ep_gdi_and2: GDI AND, Y = A & B with reduced swing
*.PININFO A:I B:I Y:O VDD:P VSS:G
* Sizes: L 0.5 um is the thick-oxide minimum. W 1.0 um on both devices is
* the width of the level table in the plan's Circuits section. A wider
* PMOS would pass VSS no lower, because its threshold with body effect
* sets the settled low level, so the two devices stay equal.
.subckt ep_gdi_and2 A B Y VDD VSS
XMn Y A B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XMp Y A VSS VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends

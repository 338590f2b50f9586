* ep_gdi_and2: GDI AND, Y = A & B with reduced swing
*.PININFO A:I B:I Y:O VDD:P VSS:G
.subckt ep_gdi_and2 A B Y VDD VSS
XMn Y A B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XMp Y A VSS VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends

* channel under the thick-oxide minimum, refused
.subckt short A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.495
.ends

* width under the smallest modelled width, refused
.subckt narrow A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.415 l=0.5
.ends

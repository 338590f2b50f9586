* thin-oxide device, refused
.subckt thin A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

* a model of a kit that does not exist, refused
.subckt nokit A Y VDD VSS
XM1 Y A VSS VSS nokit__nfet_g5v0d10v5 w=1 l=0.5
.ends

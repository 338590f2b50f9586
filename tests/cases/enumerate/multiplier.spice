* a multiplier other than one
.subckt ep_multiplier a y vgnd vnb
XN1 y a vgnd vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 m=2
.ends

* a width that is not a number
.subckt ep_width a y vgnd vnb
XN1 y a vgnd vnb sky130_fd_pr__nfet_g5v0d10v5 w=1u0 l=0.5
.ends

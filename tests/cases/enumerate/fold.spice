* wide devices folded to the band height
.subckt ep_wide a y vgnd vnb vpb vpwr
XN1 y a vgnd vnb sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=0.5
XP1 y a vpwr vpb sky130_fd_pr__pfet_g5v0d10v5 w=4.0 l=0.5
.ends

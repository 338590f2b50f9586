* nine fingers in the p band
.subckt ep_big a y vgnd vnb vpb vpwr
XN1 y a vgnd vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XP1 y a vpwr vpb sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=0.5
XP2 y a x1 vpb sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5
XP3 x1 a x2 vpb sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5
XP4 x2 a x3 vpb sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5
XP5 x3 a x4 vpb sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5
XP6 x4 a vpwr vpb sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5
.ends

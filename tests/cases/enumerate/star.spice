* three devices meeting on one net
.subckt ep_star a b c x g vnb
XN1 x g a vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN2 x g b vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN3 c g x vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
.ends

* devices with drain and source on one net
.subckt ep_loop a b x g vnb vpb
XN1 a g a vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XP1 x g x vpb sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XP2 a g b vpb sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends

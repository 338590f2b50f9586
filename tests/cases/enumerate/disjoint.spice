* two pass devices with no net in common
.subckt ep_pass2 a b c d g h vnb
XN1 a g b vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN2 c h d vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
.ends

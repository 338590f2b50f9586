* a star and a lone device, in another order and turned over
.subckt ep_apart a b c x d e g vnb
XN4 e g d vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN2 b g x vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN3 x g c vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN1 a g x vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
.ends

* eight fingers in the n band
.subckt ep_eight a b c d e f h i j x g vnb
XN1 x g a vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN2 x g b vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN3 c g x vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN4 d g x vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN5 e g f vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN6 f g h vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN7 i g i vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN8 j g x vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
.ends

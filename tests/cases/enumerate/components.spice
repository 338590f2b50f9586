* a star and a lone device apart from it
.subckt ep_apart a b c x d e g vnb
XN1 x g a vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN2 x g b vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN3 x g c vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN4 d g e vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
.ends

* three-input nand
.subckt ep_nand3 a b c y vgnd vnb vpb vpwr
XN1 y a x1 vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN2 x1 b x2 vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN3 x2 c vgnd vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XP1 y a vpwr vpb sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XP2 y b vpwr vpb sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XP3 y c vpwr vpb sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends

* three-input nand, drain and source swapped
.subckt ep_nand3 a b c y vgnd vnb vpb vpwr
XN1 x1 a y vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN2 x2 b x1 vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XN3 vgnd c x2 vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XP1 vpwr a y vpb sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XP2 vpwr b y vpb sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XP3 vpwr c y vpb sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends

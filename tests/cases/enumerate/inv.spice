* inverter
.subckt ep_inv a y vgnd vnb vpb vpwr
XMN y a vgnd vnb sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XMP y a vpwr vpb sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5
.ends

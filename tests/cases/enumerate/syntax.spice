* continuation, inline comments and mixed case
.SUBCKT ep_syntax a y vgnd vnb vpb vpwr

* n side
MN1 y a vgnd vnb
+ SKY130_FD_PR__NFET_G5V0D10V5 W=1.0 L=0.5 $ one finger
xp1 y a vpwr vpb sky130_fd_pr__pfet_g5v0d10v5
+ w=4.5
+ l=0.5 m=1
.ENDS
.end

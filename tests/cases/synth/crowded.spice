* five gate nets that all cross the middle need five poly-contact tracks
* of the four in the channel, so the router must refuse and name a net
.subckt crowded G1 G2 G3 G4 G5 VDD VSS
XN1 a G1 b VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XN2 b G2 c VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XN3 c G3 d VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XN4 d G4 e VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XN5 e G5 f VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XP5 p G5 q VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP4 q G4 r VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP3 r G3 s VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP2 s G2 t VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP1 t G1 u VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends

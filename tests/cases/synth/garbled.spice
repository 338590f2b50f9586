* a device line without its body node and model, refused
.subckt garbled A Y VDD VSS
XM1 Y A w=1 l=0.5
.ends

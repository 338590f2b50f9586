* stage whose multiplexer instance misses two nets
*.PININFO CLK:I MC:I MC_N:I FOUT:O VDD:P VSS:G
.subckt short_instance CLK MC MC_N FOUT VDD VSS
xand Q1 FOUT S2 VDD VSS ep_gdi_and2
xmux S2 FOUT MCR D2 VDD ep_gdi_mux2a
.ends

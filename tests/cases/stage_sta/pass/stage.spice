* AND into a multiplexer, whose B and A1 share a net
*.PININFO A:I B:I S:I S_N:I OUT:O VDD:P VSS:G
.subckt stage A B S S_N OUT VDD VSS
xand A B N1 VDD VSS ep_gdi_and2
xmux N1 B S S_N OUT VDD VSS ep_gdi_mux2a
.ends

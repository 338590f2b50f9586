* two multiplexers, each passing its input to the other's
*.PININFO S:I S_N:I VDD:P VSS:G
.subckt loop S S_N VDD VSS
xmux1 N1 N1 S S_N N2 VDD VSS ep_gdi_mux2a
xmux2 N2 N2 S S_N N1 VDD VSS ep_gdi_mux2a
.ends

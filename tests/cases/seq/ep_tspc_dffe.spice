* ep_tspc_dffe, ports only, for the pin tests of the sequential characteriser
*.PININFO CLK:I D:I E:I Q:O Q_N:O VDD:P VSS:G
.subckt ep_tspc_dffe CLK D E Q Q_N VDD VSS
.ends

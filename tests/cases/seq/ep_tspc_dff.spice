* ep_tspc_dff with its clock pin left out, ports only
*.PININFO D:I Q:O Q_N:O VDD:P VSS:G
.subckt ep_tspc_dff D Q Q_N VDD VSS
.ends

* a stage whose clock port is named CK, so no chain can start at it
.subckt noclk CK MC MC_N FOUT VDD VSS
x1 CK FOUT MC_N Q1 Q1_N VDD VSS ep_tspc_dffe
.ends

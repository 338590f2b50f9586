* a stage whose output port is named Q, so no next stage meets it
.subckt nofout CLK MC MC_N Q VDD VSS
x1 CLK Q MC_N Q1 Q1_N VDD VSS ep_tspc_dffe
.ends

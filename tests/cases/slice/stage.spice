* a stage of one flip-flop, for chains of the layout that tests write
.subckt stage CLK MC MC_N FOUT VDD VSS
x1 CLK MC MC_N FOUT Q1_N VDD VSS ep_tspc_dffe
.ends

* ep_div23x2: two 2/3 stages in a chain, FOUT = CLK / ((3 - MC0) x (3 - MC1))
*.PININFO CLK:I MC0:I MC0_N:I MC1:I MC1_N:I FOUT:O VDD:P VSS:G
* A netlist of two stages, written apart from the layout. Each pair MCk
* and MCk_N must be complementary. Stage 0 divides CLK, and its output
* FOUT0 clocks stage 1.
.subckt ep_div23x2 CLK MC0 MC0_N MC1 MC1_N FOUT VDD VSS
xstage0 CLK MC0 MC0_N FOUT0 VDD VSS ep_div23_gdi
xstage1 FOUT0 MC1 MC1_N FOUT VDD VSS ep_div23_gdi
.ends

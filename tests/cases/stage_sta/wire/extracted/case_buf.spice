* case_buf, extracted
.subckt case_buf A Y VDD VSS
Cw0 A VSS 1e-15
Cw1 Y VSS 2e-15
Cw2 A Y 0.5e-15
.ends case_buf

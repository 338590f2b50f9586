* stage, extracted
.subckt stage IN OUT VDD VSS
Cw0 IN VSS 1.5e-15
Cw1 IN mid 0.5e-15
Cw2 mid VSS 4e-15
Cw3 mid OUT 1e-15
Cw4 OUT VSS 2.5e-15
.ends stage

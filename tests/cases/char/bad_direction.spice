* netlist with a pin direction the characteriser does not know
*.PININFO A:I Y:Q VDD:P VSS:G
.subckt ep_test_buf A Y VDD VSS
.ends

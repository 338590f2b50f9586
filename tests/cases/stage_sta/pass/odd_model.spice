* pass gate on a resistor model
*.PININFO A:I G:I Y:O VDD:P VSS:G
.subckt odd_model A G Y VDD VSS
XM1 Y G A VSS sky130_fd_pr__res_generic_po w=1.0 l=0.5
.ends

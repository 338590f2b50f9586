* case_buf: a buffer cell of the wiring case
*.PININFO A:I Y:O VDD:P VSS:G
.subckt case_buf A Y VDD VSS
.ends

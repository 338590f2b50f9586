* two buffers in a row
*.PININFO IN:I OUT:O VDD:P VSS:G
.subckt stage IN OUT VDD VSS
xa IN MID VDD VSS case_buf
xb MID OUT VDD VSS case_buf
.ends

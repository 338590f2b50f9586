* pass gate whose transistor misses its model
*.PININFO A:I G:I Y:O VDD:P VSS:G
.subckt short_transistor A G Y VDD VSS
XM1 Y G A VSS w=1.0 l=0.5
.ends

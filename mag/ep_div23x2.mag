magic
tech sky130A
timestamp 1700000000
<< checkpaint >>
rect -630 -660 7254 1340
<< metal2 >>
rect 0 650 6624 710
rect 0 -30 6624 30
<< metal3 >>
rect 23 287 61 325
rect 3335 287 3373 325
rect 23 219 61 257
rect 3335 219 3373 257
rect 0 83 38 121
rect 6586 83 6624 121
use ep_div23_gdi  xstage0
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 3312 680
use ep_div23_gdi  xstage1
timestamp 1700000000
transform 1 0 3312 0 1 0
box 0 0 3312 680
<< labels >>
rlabel metal3 0 83 38 121 0 CLK
port 1 nsew signal input
rlabel metal3 23 219 61 257 0 MC0
port 2 nsew signal input
rlabel metal3 23 287 61 325 0 MC0_N
port 3 nsew signal input
rlabel metal3 3335 219 3373 257 0 MC1
port 4 nsew signal input
rlabel metal3 3335 287 3373 325 0 MC1_N
port 5 nsew signal input
rlabel metal3 6586 83 6624 121 0 FOUT
port 6 nsew signal output
rlabel metal2 0 650 6624 710 0 VDD
port 7 nsew power bidirectional
rlabel metal2 0 -30 6624 30 0 VSS
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 6624 680
string LEFclass BLOCK
string generator ep::slice from cells/ep_div23_gdi.spice -stages 2, do not edit
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1328 -660 1604 2728
rect -1260 -1308 1536 -660
<< nwell >>
rect -68 600 344 1468
<< mvnmos >>
rect 88 220 188 420
<< mvpmos >>
rect 88 780 188 980
<< mvndiff >>
rect 30 408 88 420
rect 30 232 42 408
rect 76 232 88 408
rect 30 220 88 232
rect 188 408 246 420
rect 188 232 200 408
rect 234 232 246 408
rect 188 220 246 232
<< mvpdiff >>
rect 30 968 88 980
rect 30 792 42 968
rect 76 792 88 968
rect 30 780 88 792
rect 188 968 246 980
rect 188 792 200 968
rect 234 792 246 968
rect 188 780 246 792
<< mvndiffc >>
rect 42 232 76 408
rect 200 232 234 408
<< mvpdiffc >>
rect 42 792 76 968
rect 200 792 234 968
<< mvpsubdiff >>
rect 0 17 276 41
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -41 276 -17
<< mvnsubdiff >>
rect 0 1377 276 1401
rect 0 1343 29 1377
rect 63 1343 121 1377
rect 155 1343 213 1377
rect 247 1343 276 1377
rect 0 1319 276 1343
<< mvpsubdiffcont >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< mvnsubdiffcont >>
rect 29 1343 63 1377
rect 121 1343 155 1377
rect 213 1343 247 1377
<< poly >>
rect 88 980 188 1006
rect 88 653 188 780
rect 88 619 121 653
rect 155 619 188 653
rect 88 420 188 619
rect 88 194 188 220
<< polycont >>
rect 121 619 155 653
<< locali >>
rect 0 1343 29 1377
rect 63 1343 121 1377
rect 155 1343 213 1377
rect 247 1343 276 1377
rect 42 968 76 984
rect 42 573 76 792
rect 200 968 234 984
rect 121 653 155 669
rect 121 603 155 619
rect 200 493 234 792
rect 42 408 76 459
rect 42 216 76 232
rect 200 408 234 459
rect 200 216 234 232
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 1343 63 1377
rect 121 1343 155 1377
rect 213 1343 247 1377
rect 121 619 155 653
rect 42 539 76 573
rect 42 459 76 493
rect 200 459 234 493
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 1377 276 1408
rect 0 1343 29 1377
rect 63 1343 121 1377
rect 155 1343 213 1377
rect 247 1343 276 1377
rect 0 1312 276 1343
rect 106 653 170 662
rect 106 619 121 653
rect 155 619 170 653
rect 106 610 170 619
rect 30 573 152 582
rect 30 539 42 573
rect 76 539 152 573
rect 30 530 152 539
rect 14 493 88 502
rect 14 459 42 493
rect 76 459 88 493
rect 14 450 88 459
rect 124 48 152 530
rect 188 493 262 502
rect 188 459 200 493
rect 234 459 262 493
rect 188 450 262 459
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
rlabel metal1 106 610 170 662 0 A
port 1 nsew signal input
rlabel metal1 14 450 78 502 0 B
port 2 nsew signal input
rlabel metal1 198 450 262 502 0 Y
port 3 nsew signal output
rlabel metal1 0 1312 276 1408 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -48 276 48 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 1360
string LEFclass CORE
string LEFsite ep_slice
string LEFsymmetry X Y
string generator ep::synth from cells/ep_gdi_and2.spice, do not edit
string MASKHINTS_HVNTM 0 78 276 457
string MASKHINTS_HVI 0 -108 276 1468
string MASKHINTS_NSDM 0 80 276 600 0 1280 276 1440
string MASKHINTS_PSDM 0 -80 276 80 0 600 276 1280
<< end >>

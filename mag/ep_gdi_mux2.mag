magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1328 -660 1788 2728
rect -1260 -1308 1720 -660
<< nwell >>
rect -68 600 528 1468
<< mvnmos >>
rect 246 220 346 420
<< mvpmos >>
rect 88 780 188 980
<< mvndiff >>
rect 188 408 246 420
rect 188 232 200 408
rect 234 232 246 408
rect 188 220 246 232
rect 346 408 404 420
rect 346 232 358 408
rect 392 232 404 408
rect 346 220 404 232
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
rect 200 232 234 408
rect 358 232 392 408
<< mvpdiffc >>
rect 42 792 76 968
rect 200 792 234 968
<< mvpsubdiff >>
rect 0 17 460 41
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -41 460 -17
<< mvnsubdiff >>
rect 0 1377 460 1401
rect 0 1343 29 1377
rect 63 1343 121 1377
rect 155 1343 213 1377
rect 247 1343 305 1377
rect 339 1343 397 1377
rect 431 1343 460 1377
rect 0 1319 460 1343
<< mvpsubdiffcont >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< mvnsubdiffcont >>
rect 29 1343 63 1377
rect 121 1343 155 1377
rect 213 1343 247 1377
rect 305 1343 339 1377
rect 397 1343 431 1377
<< poly >>
rect 88 980 188 1006
rect 88 573 188 780
rect 88 539 121 573
rect 155 539 188 573
rect 88 529 188 539
rect 246 573 346 583
rect 246 539 279 573
rect 313 539 346 573
rect 246 420 346 539
rect 246 194 346 220
<< polycont >>
rect 121 539 155 573
rect 279 539 313 573
<< locali >>
rect 0 1343 29 1377
rect 63 1343 121 1377
rect 155 1343 213 1377
rect 247 1343 305 1377
rect 339 1343 397 1377
rect 431 1343 460 1377
rect 42 968 76 984
rect 42 493 76 792
rect 200 968 234 984
rect 200 653 234 792
rect 121 573 155 589
rect 121 523 155 539
rect 279 573 313 589
rect 279 523 313 539
rect 200 408 234 459
rect 200 216 234 232
rect 358 408 392 619
rect 358 216 392 232
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 1343 63 1377
rect 121 1343 155 1377
rect 213 1343 247 1377
rect 305 1343 339 1377
rect 397 1343 431 1377
rect 200 619 234 653
rect 358 619 392 653
rect 121 539 155 573
rect 279 539 313 573
rect 42 459 76 493
rect 200 459 234 493
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 1377 460 1408
rect 0 1343 29 1377
rect 63 1343 121 1377
rect 155 1343 213 1377
rect 247 1343 305 1377
rect 339 1343 397 1377
rect 431 1343 460 1377
rect 0 1312 460 1343
rect 188 653 446 662
rect 188 619 200 653
rect 234 619 358 653
rect 392 619 446 653
rect 188 610 446 619
rect 109 573 325 582
rect 109 539 121 573
rect 155 539 279 573
rect 313 539 325 573
rect 109 530 325 539
rect 14 493 88 502
rect 14 459 42 493
rect 76 459 88 493
rect 14 450 88 459
rect 188 493 354 502
rect 188 459 200 493
rect 234 459 354 493
rect 188 450 354 459
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
rlabel metal1 14 450 78 502 0 A0
port 1 nsew signal input
rlabel metal1 290 450 354 502 0 A1
port 2 nsew signal input
rlabel metal1 198 530 262 582 0 S
port 3 nsew signal input
rlabel metal1 382 610 446 662 0 Y
port 4 nsew signal output
rlabel metal1 0 1312 460 1408 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -48 460 48 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 1360
string LEFclass CORE
string LEFsite ep_slice
string LEFsymmetry X Y
string generator ep::synth from cells/ep_gdi_mux2.spice, do not edit
string MASKHINTS_HVNTM 0 78 460 457
string MASKHINTS_HVI 0 -108 460 1468
string MASKHINTS_NSDM 0 80 460 600 0 1280 460 1440
string MASKHINTS_PSDM 0 -80 460 80 0 600 460 1280
<< end >>

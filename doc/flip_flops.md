# TSPC flip-flops

ep_tspc_dff and ep_tspc_dffe are the two flip-flops of the 2/3 stage, and ep_tspc_latch retimes its mode inputs. Both are true single-phase clock (TSPC) circuits of nine transistors with two static output inverters, so that Q and Q_N can drive the diffusion inputs of GDI cells. ep_tspc_dffe adds the footer XMT, which the stage uses to idle its first flip-flop in divide-by-2.

| cell | ports | function | devices | size (um) | area (um2) |
|---|---|---|---|---|---|
| ep_tspc_dff | CLK, D, Q, Q_N | Q = D on rising CLK | 13 | 7.82 x 6.80 | 53.18 |
| ep_tspc_dffe | CLK, D, E, Q, Q_N | Q = D \| !E on rising CLK | 14 (15 fingers) | 9.66 x 6.80 | 65.69 |
| ep_tspc_latch | CLK, D, Q_N | Q_N = !D while CLK is low | 8 | 5.52 x 6.80 | 37.54 |

The sizes are those of the committed LEF. The flip-flop dfxtp_1 of the kit's thick-oxide library sky130_fd_sc_hvl takes 48.84 um2, so ep_tspc_dff is 1.09 times and ep_tspc_dffe 1.34 times its area. That library is not installed on this machine, so its area was not read from its files here. The thin-oxide sky130_fd_sc_hd__dfxtp_1 is 7.36 x 2.72 um (20.02 um2) in the kit's LEF here.

## Timing rules

Liberty (lib/ep_weave__tt.lib and lib/ep_weave__ss.lib) states the timing of both flip-flops and of the latch ep_tspc_latch, and the models in verilog/ check it. doc/liberty.md describes how the figures are made.

E of ep_tspc_dffe may change only while CLK is low. E rising while CLK is high discharges both footed stages, which drops Q without a clock edge when D = 0 and Q = 1. Liberty therefore gives E a setup to the rising CLK edge for both of its edges, a hold of a falling E after the rising edge (hold_rising) and a hold of a rising E after the falling edge (hold_falling). A point of these tables passes only when Q keeps its old value until the rising edge begins and then takes D | !E within 10 % of the delay at a relaxed point. The model drives Q to X whenever E changes while CLK is high, which is stricter than the hold_falling table (at tt with 0.2 ns slews, E may rise up to 131 ps before CLK falls, in lib/ep_weave__tt.lib of commit d69d2b3).

With E = 0 the first CLK high sets Q to 1, after which no node switches. The cell does not hold its state while E = 0.

While ep_tspc_dffe holds a 0, each rising CLK edge lifts Q by about 0.35 V at tt (0.42 V at fs, 100 C and 3.6 V). Y is still precharged when CLK rises, so stage 3 starts to pull QI down until stage 2, slowed by the footer, discharges Y. Q stays below the middle and settles back, so the stored value is kept, but a load on Q sees the glitch.

## Dynamic hold

The core is dynamic, so neither phase of CLK may last longer than the cell holds its state. doc/dynamic_hold.md gives the limits, measured on the extracted netlists at 100 C and 3.6 V for the processes tt, ss, ff, sf and fs, once with D moved to the other value 0.3 ns after the rising edge, as in the 2/3 stage, and once with D kept at the stored value. Liberty states the least of each phase as the attributes ep_max_clock_low and ep_max_clock_high of pin CLK (in ns), and the limit of each stored value and level of D as ep_max_clock_low_stored_0_data_0 and its seven siblings. The models drive Q to X once a phase outlasts the limit of the stored value with D at its present level (doc/liberty.md, "Verilog models").

| cell | CLK low | CLK high |
|---|---|---|
| ep_tspc_dff | 18.4 us (sf, stored 0, D at 0) | 22.8 us (sf, stored 1, D at 1) |
| ep_tspc_dffe | 19.3 us (sf, stored 0, D at 0) | 41.7 ns (sf, stored 1, D at 0) |
| ep_tspc_latch | at least 10 ms (it passes D) | 20.1 us (sf, stored 1, D at 1) |

In ep_tspc_dff a stored 1 is lost through Y. Y is precharged high, floats while CLK is high and leaks down through XMN2 and the clocked XMN3 until stage 3 drops Q. With D kept at 1, XMN1 holds X, the gate of XMN2, at 0 V, and the 1 is lost after 22.8 us at sf. After D falls, X floats, and the off XMN1 leaks far more than the off clocked PMOS XMP2, so X stays just below 0 V and XMN2 leaks less, and the 1 is lost after 27.8 us. With CLK low, a stored 0 is lost on QI, which floats whatever D is, so both levels of D give 18.4 to 18.5 us at sf.

ep_tspc_dffe holds a stored 1 with CLK high for only 41.7 ns at sf (230 ns at tt and 302 ns at ss, both at 100 C and 3.6 V). Its first stage has the clocked PMOS XMP2 at VDD, so the node N1 between XMP2 and XMP1 charges to VDD while CLK is low and floats while CLK is high. When D falls during CLK high, XMP1 turns on and shares N1's charge with X, which rises far enough for XMN2 to conduct and discharge Y slowly. With D kept at 1, XMP1 stays off, and the 1 is held for 22.3 us at sf.

## Liberty figures

The figures below come from the committed Liberty, which `tclsh char/characterise.tcl` wrote from the extracted netlists at commit 7f35566. Setup, hold and the least CLK phases are from `make liberty` at commit b4a1b7c, which writes constraints and pulse widths rounded up to the next 0.1 ps and 1 ps, toward the side on which the cell passes. Delays are at a CLK slew of 0.1 ns (20 to 80 %) and 5 fF on the output, as rise / fall in ps. The CLK energy is that of a CLK edge that changes no output, at the same slew, with E = 1 for ep_tspc_dffe. Setup and hold of D are at 0.2 ns slews of CLK and D, for a rising / falling D. The kit's thick-oxide flip-flop sky130_fd_sc_hvl__dfxtp_1 is given beside them with the figures of that library's Liberty at tt_025C_3v30 and ss_100C_3v00. That library is not installed on this machine, so its figures were not read from its files here, and the slew and load of its figures are not known here.

| figure | ep_tspc_dff tt | ep_tspc_dff ss | ep_tspc_dffe tt | ep_tspc_dffe ss | dfxtp_1 tt | dfxtp_1 ss |
|---|---|---|---|---|---|---|
| CLK to Q (ps) | 225 / 371 | 309 / 520 | 236 / 398 | 325 / 560 | 522 / 633 | 849 / 1054 |
| CLK to Q_N (ps) | 431 / 275 | 604 / 381 | 460 / 286 | 648 / 398 | | |
| setup of D (ps) | 66 / 186 | 81 / 238 | 33 / 143 | 36 / 183 | | |
| hold of D (ps) | 61 / -114 | 85 / -154 | 42 / 10 | 55 / -4 | | |
| least CLK high / low (ns) | 0.194 / 0.499 | 0.320 / 0.529 | 0.212 / 0.484 | 0.355 / 0.512 | | |
| capacitance of CLK / D (fF) | 9.19 / 4.62 | 9.04 / 4.56 | 9.92 / 4.91 | 9.74 / 4.82 | | |
| CLK energy, rise / fall, holding 0 (fJ) | 44.0 / 108.6 | 36.8 / 89.5 | 55.0 / 110.2 | 48.0 / 90.6 | | |
| CLK energy, rise / fall, holding 1 with D = 1 (fJ) | -31.0 / 30.0 | -25.4 / 24.8 | -51.3 / 50.7 | -41.4 / 41.4 | | |
| leakage, mean of the states (pW) | 24.6 | 352 | 21.4 | 319 | | |
| area (um2) | 53.18 | 53.18 | 65.69 | 65.69 | 48.84 | 48.84 |

The latch ep_tspc_latch (37.54 um2) passes D while CLK is low and holds it while CLK is high.

| figure | tt | ss |
|---|---|---|
| CLK falling to Q_N (ps) | 353 / 242 | 485 / 330 |
| D to Q_N while CLK is low (ps) | 361 / 341 | 497 / 468 |
| setup of D to rising CLK, 0.05 ns slews (ps) | 248 / 155 | 336 / 206 |
| hold of D after rising CLK, 0.05 ns slews (ps) | -206 / -92 | -278 / -124 |
| least CLK low (ns) | 0.298 | 0.455 |

## Circuit

| stage | devices (W in um, L 0.5 um) | does |
|---|---|---|
| 1 | XMP1 (D, 2.0), XMP2 (CLK, 2.0), XMN1 (D, 0.42) | X = !D while CLK is low |
| 2 | XMP3 (CLK, 1.0), XMN2 (X, 1.0), XMN3 (CLK, 1.0) | Y is precharged while CLK is low and becomes !X while CLK is high |
| 3 | XMP4 (Y, 1.0), XMN4 (CLK, 1.0), XMN5 (Y, 1.0) | QI = !Y while CLK is high |
| outputs | XMP5 and XMN6 (QI), XMP6 and XMN7 (Q); PMOS 2.0, NMOS 1.0 | Q = !QI, Q_N = !Q |
| footer | XMT (E, 3.0 as two fingers of 1.5) | ep_tspc_dffe only, under XMN1 and XMN3 |

In ep_tspc_dff, D of the divider's second flip-flop comes from a GDI AND whose levels stop short of the rails. Stage 1 is therefore skewed: its PMOS pair is 2.0 um, the widest that fits the p band, and XMN1 is 0.42 um, the smallest modelled width. This raises the trip point of stage 1 into the middle of the AND's window.

ep_tspc_dffe has the clocked PMOS of stage 1 at VDD and the D PMOS next to X. With the order of ep_tspc_dff, E = 0 and D toggling, X dropped to about 2 V in every CLK low phase with D high, because the clocked PMOS shared its channel charge with X. The reversed order keeps X at VDD. It lowers the trip point too, which matters only in ep_tspc_dff.

## Bench figures

The benches in benches/ run the netlists in cells/ at schematic level in ngspice with the kit's combined models. `make -j$(nproc) bench-tspc` runs every deck at every corner through `tclsh benches/run_bench.tcl DECK CORNER` and fails when a figure named `*_pass` is 0. The figures below are from that run on commit 9dfa8cd.

| corner | process | VDD (V) | temperature (C) |
|---|---|---|---|
| tt | tt | 3.3 | 25 |
| ss | ss | 3.0 | 100 |
| ff | ff | 3.6 | -40 |
| sf | sf | 3.3 | 25 |
| fs | fs | 3.3 | 25 |

The tables below come from that run on commit 9dfa8cd, which had no ff corner. `make bench-tspc` now writes the ff figures too, into build/benches/ff/.

Capture (benches/tspc_capture.sp). CLK and D are 0 to 100 % ramps of 0.1 ns (fast) and 1.0 ns (slow), CLK runs at 100 MHz, and Q and Q_N each carry 10 fF. Delays run from CLK to Q at 50 % of VDD, as rise / fall in ps. Every case settles within 10 % of the rails, with at least 0.28 V to spare.

| cell, slew | tt | ss | sf | fs |
|---|---|---|---|---|
| ep_tspc_dff, fast | 190 / 288 | 258 / 396 | 194 / 283 | 188 / 295 |
| ep_tspc_dff, slow | 183 / 292 | 301 / 424 | 153 / 253 | 215 / 332 |
| ep_tspc_dffe, fast | 190 / 302 | 258 / 417 | 194 / 296 | 188 / 309 |
| ep_tspc_dffe, slow | 183 / 310 | 301 / 447 | 153 / 271 | 215 / 350 |

Levels (benches/tspc_levels.sp). ep_tspc_dff reads D at the stated levels of a GDI AND and, separately, from an ep_gdi_and2 whose A input switches 2.5 ns before the capturing edge. The stated levels, in the table below, are those of a schematic GDI AND of W 1 um and L 0.5 um with 5 fF on its output, read 1 ns after its input switches. The trip point is the D at which X crosses VDD/2 with CLK low. Each margin is the distance from the trip point to a level, in V. Both sources captured the right value in all 8 cycles at every corner.

| corner | trip point | stated low / high | margins | AND's own low / high | margins |
|---|---|---|---|---|---|
| tt | 1.695 | 1.33 / 2.16 | 0.365 / 0.465 | 1.249 / 2.211 | 0.447 / 0.516 |
| ss | 1.586 | 1.26 / 1.88 | 0.326 / 0.294 | 1.164 / 1.950 | 0.422 / 0.365 |
| sf | 1.557 | 1.42 / 2.27 | 0.137 / 0.713 | 1.357 / 2.331 | 0.201 / 0.774 |
| fs | 1.833 | 1.23 / 2.04 | 0.603 / 0.207 | 1.145 / 2.088 | 0.688 / 0.256 |

The skewed corners leave the least margin, sf on the low level and fs on the high one. They move the trip point against each other, so a change of size that widens one narrows the other. Mismatch was not run on these benches.

Idle (benches/tspc_idle.sp). ep_tspc_dffe runs with E = 0, CLK at 100 MHz and D toggling, starting from Q = 0. The nodes are sampled from the second CLK edge on, 0.1 ns before each CLK and D edge and in the middle of CLK high, so the coupling spikes at the edges are not counted as switching.

| figure | tt | ss | sf | fs |
|---|---|---|---|---|
| Q, least after the first CLK high (V) | 3.281 | 2.977 | 3.281 | 3.281 |
| X and Y, least settled level (V) | 3.300 | 3.000 | 3.300 | 3.300 |
| QI, greatest settled level (uV) | -1.3 | -4.8 | -1.0 | -2.8 |
| VDD charge of the first cycle (fC) | 53.2 | 48.3 | 53.4 | 52.9 |
| VDD charge of later cycles, mean (fC) | 0.038 | 0.038 | 0.037 | 0.035 |

The charge of a later cycle alternates in sign with the D edges, up to 9.1 fC either way, and its mean over 8 cycles is under 0.1 % of the first cycle's.

## Corner drive

benches/corner_currents.sp measures the drain current of one device of each kind (W 1 um, L 0.5 um) with gate and drain at the rail. In the kit's sf section the thick-oxide NMOS is stronger than at tt and the PMOS weaker, and fs is the reverse. This is the sense in which the AND's stated levels rise at sf (1.42 and 2.27 V, against 1.33 and 2.16 V at tt).

| corner | NMOS (uA) | PMOS (uA) |
|---|---|---|
| tt | 347.5 | 158.8 |
| ss | 237.6 | 107.3 |
| sf | 371.3 | 145.9 |
| fs | 323.7 | 172.2 |

## Second opinion

tests/test_benches.tcl works out two figures at tt from stated device constants and compares them with the benches.

The delay of the Q_N inverter of ep_tspc_dff falling as Q rises (qn_fall_ps of the capture bench, 107.1 ps at tt) is set against the alpha-power delay of a ramp input, (1/2 - (1 - Vt/VDD)/(1 + alpha)) tT + C VDD / (2 I0). Vt (0.954 V) and alpha (1.103) are fitted to the 1.0 um NMOS's current at three gate voltages, I0 is its current at 3.3 V (347.5 uA), tT is Q's 20 to 80 % rise over 0.6 (224.1 ps), and C is the 10 fF load alone. The hand figure is 83.8 ps, 22 % under the simulation because it leaves out the inverter's own capacitance, and the test allows 30 %.

It also works out the trip point of stage 1 at tt by the square law. kn and Vtn of XMN1 and kp and |Vtp| of XMP1 come from two drain currents of each device, which the test states. XMP2 is taken as a switch, and the test checks that XMP1 stays saturated. The hand figure is 1.711 V against the simulated 1.695 V, and the test allows 0.1 V.

tests/test_seq_hand.tcl and tests/test_seq_power.tcl check the committed Liberty of the sequential cells at tt, each with a deck of its own on the extracted netlists. From `make test` at commit bdffdb1:

| figure | Liberty | second simulation | hand sum of C V^2 |
|---|---|---|---|
| ep_tspc_dff CLK to Q rise / fall at 0.1 ns and 5 fF (ps) | 224.9 / 371.1 | 224.7 / 370.5 | |
| ep_tspc_dff CLK to Q energy rise / fall (fJ) | 95.1 / 130.3 | 95.1 / 131.7 | 89.7 / 130.8 |
| ep_tspc_dffe CLK to Q energy rise / fall (fJ) | 116.8 / 136.5 | 105.3 / 138.1 | 79.8 / 112.4 |
| ep_tspc_latch D to Q_N energy rise / fall (fJ) | 194.8 / 130.3 | 194.1 / 129.4 | 177.9 / 111.5 |
| ep_tspc_dff CLK energy with no output change, rising CLK, D = 1 / D = 0 (fJ) | -31.0 / 44.0 | -29.6 / 44.8 | |
| ep_tspc_dffe the same, D = E = 1 / D = 0, E = 1 (fJ) | -51.3 / 55.0 | -49.9 / 56.3 | |
| ep_tspc_latch setup of D, 0.05 ns slews, rise / fall (ps) | 248.0 / 155.0 | 250 / 160, the least passing point of a 5 ps sweep | |

With D and E low, the CLK energy of ep_tspc_dffe is -52.0 fJ in Liberty and -44.1 fJ in the second simulation, past the test's bound of 10 % or 5 fJ, and it stays a listed miss too. The rise of ep_tspc_dffe with D and E low lies 10.8 % over the second simulation, just past the test's bound of 10 %, and stays a listed miss. On the first edge after E falls, Y shares its charge with the floating footer node and sags to about 2.3 V, so stage 3 draws 2 to 3 uA for the rest of the high phase. That energy depends on how long before the edge E fell (2 ns in the characterisation, 8 ns in the test).


# Speed and power of the 2/3 stage

This guide gives the toggle rate of ep_div23_gdi in each mode, its power and power-delay product (PDP) at 200 MHz, and the spread of the PDP under mismatch. Two signoff benches measure them on the extracted stage, `fmax` (benches/fmax.tcl) and `energy` (benches/energy.tcl). In both, FOUT of the stage drives the CLK pin of a second extracted ep_div23_gdi, so that the figures hold for a stage inside a chain, and CLK is an ideal source with ramps of 0.1 ns from 0 to VDD.

| corner | fmax, MC = 0 (GHz) | fmax, MC = 1 (GHz) | power, MC = 0 (uW) | power, MC = 1 (uW) | PDP, MC = 0 (fJ) | PDP, MC = 1 (fJ) | PDP sigma/mean, MC = 0 / MC = 1 |
|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 25 C | 1.3187 | 1.1299 | 198.4 | 180.8 | 114.0 | 110.9 | 0.30 % / 0.35 % (20 samples) |
| ss, 3.0 V, 100 C | 0.8372 | 0.7856 | 163.8 | 149.4 | 129.9 | 126.0 | not sampled |
| ff, 3.6 V, -40 C | 1.7798 | 1.5390 | 237.5 | 217.6 | 105.1 | 102.3 | not sampled |
| sf, 3.3 V, 25 C | 1.3307 | 1.1403 | 194.3 | 180.3 | 113.2 | 111.7 | not sampled |
| fs, 3.3 V, 25 C | 1.0040 | 1.1096 | 207.2 | 181.8 | 119.6 | 112.0 | not sampled |

MC = 0 divides by 3 and MC = 1 by 2. The toggle rates at tt and ss come from `signoff sim signoff/ep_weave.toml fmax --corner tt` and `--corner ss` with `--samples 0` at commit 4896286, the power figures at tt and ss from `signoff sim signoff/ep_weave.toml energy --samples 20` at commit ca3eaed, and the ff, sf and fs rows from `make corners` at commit 4896286 (doc/corners.md), on the same extracted netlist. Over 500 samples at tt the spread is 0.38 % for MC = 0 and 0.39 % for MC = 1 (doc/mismatch.md, `make mc` at commit 6396e46), and every sample divides.

## Toggle rate

The toggle rate is the highest input frequency at which the stage still divides, with every lower frequency of the search dividing as well. A run settles for 6 input periods and runs 42 more, and the divider bench's counting (doc/stage.md) judges it, so every one of at least 12 output periods must last exactly 3 or 2 input periods.

The search is bounded by counts. Its first pass runs one frequency a step, 0.25, 0.8 and 2.56 GHz (a ratio of 3.2 from the lowest) and then 4 GHz, and stops at the first frequency at which the stage fails to divide. The bracket between the last frequency that divided and that failure is then halved in the logarithm of the frequency until its ends lie within 1 % of each other, in at most 7 halvings. A mode therefore takes at most 10 runs: 2 to 4 of the first pass and 6 or 7 halvings. The bench fails if the stage does not divide at 0.25 GHz, if it still divides at 4 GHz, or if 7 halvings are not enough. The figure is the low end of the bracket. A stage that fails in a band of frequencies and divides again above it is bounded by the first failure that the search runs into; a band that lies between two frequencies of the first pass and that no halving lands in is not seen (tests/misses lists such a case, a band from 0.3 to 0.5 GHz below a limit of 2 GHz). As a second opinion the bench then runs the stage 10 % faster than that figure, where it must fail to divide, and the bench fails if it does not. Each run simulates both modes, the mode that has finished at the other's frequency.

| corner | MC = 0: divides at / fails at (GHz) | MC = 1: divides at / fails at (GHz) |
|---|---|---|
| tt | 1.3187 / 1.3307 | 1.1299 / 1.1403 |
| ss | 0.8372 / 0.8448 | 0.7856 / 0.7928 |
| ff | 1.7798 / 1.7961 | 1.5390 / 1.5530 |
| sf | 1.3307 / 1.3429 | 1.1403 / 1.1507 |
| fs | 1.0040 / 1.0132 | 1.1096 / 1.1197 |

Divide-by-2 has the lower toggle rate at every corner but fs. Just above its rate, the divide-by-2 stage first counts 3 input periods in some output periods, and a little faster in all of them. In divide-by-2, D of DFF2 follows both edges of FOUT, including its slower rise (0.74 ns from CLK at tt in divide-by-2, against 0.49 ns for the fall, with the next stage on FOUT). In divide-by-3, D of DFF2 rises after Q1 of the lightly loaded first flip-flop and falls after FOUT's faster fall. This reading of the measured delays has not been tested by a separate run. At fs the divide-by-3 rate drops to 1.0040 GHz, above which the stage counts 4 input periods in some or all output periods.

The rated input range of the stage (10 to 200 MHz, doc/stage.md) lies far below these rates. A change of MC has a lower limit of its own, which no bench bounds yet, because the new select must pass the retiming latch and reach DFF2 within one CLK-low phase.

## Power and power-delay product

benches/energy.sp runs both modes at 200 MHz, the top of the rated range, in one simulation. Each stage has its own VDD source, CLK source and DC sources on MC and MC_N, and the next stage on each FOUT has a supply of its own, so its power is not counted while the charge that FOUT delivers to its CLK pins is.

The power figure holds three parts, averaged over whole output periods from the first rising FOUT edge after 6 settling periods (13 output periods for MC = 0 and 20 for MC = 1).

| part | what it counts | tt, MC = 0 (uW) | tt, MC = 1 (uW) |
|---|---|---|---|
| VDD | the power drawn from the stage's VDD pin | 122.1 | 107.6 |
| CLK | VDD times the charge that the CLK source delivers while CLK rises and stays high | 76.2 | 73.2 |
| mode pins | what the DC sources on MC and MC_N deliver | 0.008 | 0.006 |

An ideal CLK source hands back on each fall the charge it delivered on the rise, which a real driver does not, so the CLK part counts the charge drawn while a driver's pull-up would be on. The stage's GDI cells take their output charge through their diffusion inputs from FOUT and Q1, whose drivers draw it from the stage's VDD, so that charge is counted once, in the VDD part. The CLK part is the same in both modes within 5 %, because every flip-flop and latch of the stage is clocked in both. Divide-by-2 draws less from VDD, with its first flip-flop idle (E = 0). The paper reports the same order for its stage and credits its control transistor MT, whose place the footer of ep_tspc_dffe takes here.

The PDP is the power times the delay from the 50 % point of a rising CLK edge to the 50 % point of FOUT, the mean of the FOUT rise and fall delays over the counted periods (0.575 ns for MC = 0 and 0.614 ns for MC = 1 at tt). The energy per input period is the power over 200 MHz, 0.99 pJ for MC = 0 and 0.90 pJ for MC = 1 at tt.

As a second opinion, tests/test_energy_hand.tcl sums C V^2 f over the nets of the extracted stage at tt with MC = 0: for each net, VDD times its capacitance times the sum of its upward moves over five output periods, read from a deck of the test's own. The capacitance of a net is its wiring capacitors from the extraction plus the gate oxide, overlaps and junctions of its devices from the kit's model parameters (tests/capacitance.tcl), and FOUT also carries the next stage's CLK net. The sum is 220.5 uW against the bench's 198.4 uW, 11 % above it, and the test allows 40 %, which a factor of 2 leaves. CLK (81.8 uW) and FOUT (38.2 uW) hold most of it. The same test compares the bench's CLK to FOUT delays with ngspice's own measure of one edge (0.694 ns against 0.689 ns for the rise, 0.459 ns against 0.461 ns for the fall).

## Spread under mismatch

signoff's rows pdp_spread_div3 and pdp_spread_div2 run the energy bench on 20 mismatch samples at tt, with the kit's mismatch models and seeds 1 to 20, and state sigma/mean of the PDP. Every sample must also divide, because the bench fails on a sample whose ratio is wrong, so a failing sample fails the row instead of dropping out of it. `make mc` runs the divider and energy benches on 500 samples (seeds 1 to 500) and writes doc/mismatch.md with the spread of each mode and the count of samples that divide. The spread under mismatch alone is far smaller than the paper's spread, which also varies the process.

## Beside the paper and the kit

The GDI/TSPC 2/3 divider paper (section 3 and Table 2) reports its stage in a 65 nm CMOS process at 0.8 V, after layout. These figures are context for the circuit, not targets, because the process, the supply and the devices differ.

| figure | this stage at tt | the paper's stage |
|---|---|---|
| process, supply | SKY130 thick oxide, 3.3 V | 65 nm CMOS, 0.8 V |
| area | 225.2 um2 (the slice's LEF) | 248 um2 |
| toggle rate, divide by 3 / by 2 | 1.3187 / 1.1299 GHz | 4.5 GHz (range 0.2 to 4.5 GHz) |
| power, divide by 3 / by 2 | 198.4 / 180.8 uW at 200 MHz | 16.9 / 13.6 uW at 2.4 GHz |
| PDP, divide by 3 / by 2 | 114.0 / 110.9 fJ | 1.51 / 1.12 fJ |
| spread of the PDP (sigma/mean), divide by 3 / by 2 | 0.30 / 0.35 %, mismatch, 20 samples | 8.6 / 8.8 %, process and mismatch, 500 runs |

A conventional stage of the kit's thick-oxide cells (two dfxtp_1, an and2_1 and an or2_1, as the conventional divider with D2 = (Q1 | MC) & FOUT) can be estimated from the kit's figures at tt. Its area is 125.0 um2 against 225.2 um2 here. The kit's tables give CLK to Q of dfxtp_1 as 522 ps rising and 633 ps falling at 0.1 ns and 5 fF. The longest loop for divide-by-3 is CLK to Q falling (633 ps), the OR's fall (452 ps), the AND's fall from B (312 ps) and the setup of a falling D at 0.2 ns (172 ps), 1.57 ns or about 0.64 GHz. For divide-by-2 the OR is held at 1 and the loop is 633 + 312 + 172 ps, 1.12 ns or about 0.90 GHz. These sums take each cell at 5 fF and add delays at 0.1 ns to a setup at 0.2 ns, so they are estimates and no simulation of such a stage has been run. The kit's figures leave out the energy of a flip-flop's CLK pin, so no power of that stage is estimated here. The conventional stage of this library, ep_div23_cmos, is not built yet, and its rows stay open in signoff/pending.

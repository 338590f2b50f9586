# The 2/3 stage

ep_div23_gdi divides CLK by 3 while MC = 0 and by 2 while MC = 1. It is a slice: `ep::slice` places the library's cells of cells/ep_div23_gdi.spice left to right in one row and routes them in met2 and met3, and signoff judges it as a block (`row = false`).

| port | direction | function |
|---|---|---|
| CLK | input | input clock, met3 at the left edge |
| MC, MC_N | input | mode, a complementary pair; MC = 1 divides by 2 |
| FOUT | output | divided clock, met3 at the right edge on the row of CLK |
| VDD, VSS | supply | met2 straps over the rails |

The slice is 33.12 x 6.80 um (225.2 um2) in its LEF. Stage N's FOUT meets stage N+1's CLK when two slices abut, as in the chain ep_div23x2 below.

## Circuit

| instance | cell | role |
|---|---|---|
| xlatch_mc | ep_tspc_latch | MCR = MC, retimed to CLK low (its D is MC_N) |
| xlatch_mcb | ep_tspc_latch | MCR_N = MC_N, retimed to CLK low (its D is MC) |
| xdff1 | ep_tspc_dffe | Q1 samples FOUT, E = MCR_N, so it is set and idle while MC = 1 |
| xand | ep_gdi_and2 | S2 = Q1 & FOUT |
| xmux | ep_gdi_mux2a | D2 = S2 while MC = 0, FOUT while MC = 1 |
| xdff2 | ep_tspc_dff | FOUT = Q_N, mirrored in the row |

Each latch passes its input while CLK is low and holds it while CLK is high. E of the first flip-flop and the select of the multiplexer therefore change only while CLK is low, whenever MC changes. That is the retiming the stage needs, because a counter or a later stage clocked by FOUT changes MC a short time after a rising CLK edge. Two latches of the library keep the two mode inputs apart to the end.

What is left is a setup of MC to the rising CLK edge, which is the setup of D of ep_tspc_latch in Liberty. A point of that table passes only when Q_N settles within 10 % of its rail before the high phase ends and its delay from D is at most 10 % over the delay at a relaxed setup, so the setup lies outside the band in which the latch output stays at a mid level.

| setup of D (ps) | tt, 0.05 ns slews | tt, 0.2 ns slews | ss, 0.05 ns slews | ss, 0.2 ns slews |
|---|---|---|---|---|
| D rising | 248 | 348 | 336 | 436 |
| D falling | 155 | 256 | 206 | 311 |

Every edge of MC raises D of one latch and drops D of the other, so the stage's setup of MC is the row of a rising D. The figures come from `make liberty` at commit b4a1b7c. A sweep of the extracted latch at tt with 0.05 ns slews in steps of 5 ps (tests/test_seq_hand.tcl) passes from 250 ps on for a rising D and from 160 ps on for a falling D, within one step of the Liberty figures. The sweep finds the mid-level band 35 to 45 ps wide for a rising D (setups of 210 to 245 ps) and under 5 ps wide for a falling D. An earlier sweep of the schematic latch with 0.1 ns edges, which is not kept, put that band at 50 to 150 ps. The mode-change bench, whose MC comes 0, 1/4, 1/2 and 3/4 of a period after FOUT, does not hit it.

The logic of the stage is the GDI AND and the multiplexer with its auxiliary pair, 6 transistors. The GDI/TSPC 2/3 divider paper (section 2) counts 4 for its GDI logic, without the auxiliary pair, and 12 for the static OR and AND of the usual stage. These counts are reported, not judged. The whole stage has 49 transistors, the count that lvs matches.

## Rated input range

The benches run the stage at 10 MHz and 200 MHz. The CLK-high hold of ep_tspc_dffe does not bound the stage or the chain. D of the first flip-flop falls during CLK high only while FOUT is 0, where S2 is 0 whatever Q1 holds and the next rising edge loads Q1 from FOUT. The top of the range lies far below the stage's toggle rate, which doc/performance.md states for each mode and corner with the stage's power.

## Benches

benches/divider.tcl is the signoff bench `divider`, run on the netlist that signoff extracts. It runs two decks.

| deck | what it runs | figures |
|---|---|---|
| benches/divider_ratio.sp | one stage with MC = 0 and one with MC = 1, 48 clocks at each rated frequency, 20 fF on FOUT, 0.5 ns CLK edges | ratio_div3, ratio_div2 |
| benches/divider_switch.sp | MC from an ep_tspc_dff clocked by FOUT, delayed by 0, 1/4, 1/2 and 3/4 of a clock period, falling after 10 clocks, at both frequencies | ratio_after_switch, period_at_switch |

A ratio is the number of rising CLK edges in each output period, counted over at least 12 periods after 6 settling clocks. In the switch deck MC stays 1 for 10 clocks before it falls. The register that drives MC starts at 1 from the operating point, where its D is 1, so the stage settles in divide-by-2 as in the ratio deck. The figure is the count that differs most from the expected ratio, so one wrong period fails the row. The period in which MC falls must last 2 clocks. A third clock there would be the first flip-flop dropping Q when E rises, so the bench adds that error to ratio_after_switch. Mismatch samples run the ratio deck alone.

| corner | ratio_div3 | ratio_div2 | ratio_after_switch | CLK to FOUT, MC = 0 (ns) |
|---|---|---|---|---|
| tt | 3 | 2 | 3 | 0.62 |
| ss | 3 | 2 | 3 | 0.86 |

These figures come from `signoff sim signoff/ep_weave.toml divider --corner tt,ss --samples 0` on the extracted netlists at commit c7cad6a. The rows at ff, sf and fs are in doc/corners.md, which `make corners` writes.

## The chain ep_div23x2

ep_div23x2 is two slices of ep_div23_gdi abutted in one row, 66.24 x 6.80 um (450.4 um2) in its LEF. `ep::slice cells/ep_div23_gdi.spice -stages 2 -out mag/ep_div23x2.mag` draws it from the stage's committed slice, and cells/ep_div23x2.spice is its schematic, a netlist of the two stages. Stage 0 divides CLK. Its FOUT (net FOUT0) meets CLK of stage 1 on the clk row where the slices touch, while the mc and mcb rows of each stage stop half a pitch short of its edges, so the mode inputs of the two stages never join. The chain divides CLK by (3 - MC0) x (3 - MC1).

| port | direction | function |
|---|---|---|
| CLK | input | input clock, met3 at the left edge |
| MC0, MC0_N | input | mode of stage 0, a complementary pair; MC0 = 1 divides by 2 |
| MC1, MC1_N | input | mode of stage 1, a complementary pair, retimed to FOUT0 low |
| FOUT | output | divided clock, met3 at the right edge |
| VDD, VSS | supply | met2 straps over the rails |

| MC0 | MC1 | ratio | signoff row |
|---|---|---|---|
| 0 | 0 | 9 | chain_mc00 |
| 0 | 1 | 6 | chain_mc01 |
| 1 | 0 | 6 | chain_mc10 |
| 1 | 1 | 4 | chain_mc11 |

The chain is rated from 50 MHz to 200 MHz at its CLK, the frequencies at which its bench runs it. The top is the stage's own highest rated frequency, because stage 0 runs at the input rate.

benches/chain.tcl is the signoff bench `chain`. It runs benches/chain_ratio.sp on the extracted chain with each of the four mode settings at 50 and 200 MHz, with 20 fF on FOUT and 0.5 ns CLK edges. It counts with the divider bench's own procedures: the rising CLK edges in each output period after 18 settling input periods, over at least 12 output periods, and the figure is the count that differs most from the ratio, so one wrong period fails the row.

| corner | chain_mc00 | chain_mc01 | chain_mc10 | chain_mc11 |
|---|---|---|---|---|
| tt | 9 | 6 | 6 | 4 |
| ss | 9 | 6 | 6 | 4 |
| ff | 9 | 6 | 6 | 4 |
| sf | 9 | 6 | 6 | 4 |
| fs | 9 | 6 | 6 | 4 |

Every row holds at both rated frequencies. As a second opinion, tests/test_divider.tcl runs the chain as a state machine of the cells' stated functions from every pair of start states, with stage 1 stepping on each rising FOUT0, and counts 9, 6, 6 and 4 input clocks per output period (tests `divider_chain_mc00` to `divider_chain_mc11`). The tt and ss figures come from `signoff sim signoff/ep_weave.toml chain --corner tt,ss --samples 0` on the extracted netlist at commit cf91641. The ff, sf and fs figures come from `make corners` at commit 6ca9e4b (doc/corners.md), on the same netlist.

## Levels at the second flip-flop

In divide-by-3 the second flip-flop reads the GDI AND's levels through the multiplexer. benches/tspc_levels.sp drives D of ep_tspc_dff from a real ep_gdi_and2 at schematic level.

| corner | trip point of stage 1 (V) | AND low / high (V) | margins (V) |
|---|---|---|---|
| tt | 1.695 | 1.249 / 2.211 | 0.447 / 0.516 |
| ss | 1.586 | 1.164 / 1.950 | 0.422 / 0.365 |
| ff, 3.6 V, -40 C | 1.836 | 1.315 / 2.482 | 0.521 / 0.646 |
| sf | 1.557 | 1.357 / 2.331 | 0.201 / 0.774 |
| fs | 1.833 | 1.145 / 2.088 | 0.688 / 0.256 |

Every row comes from `make -j4 bench-tspc` at commit 8550947. In the stage the AND's weak low does not reach DFF2, because Q1 falls only while FOUT is already 0. Every divider row passes at every corner, so the stage keeps ep_gdi_and2.

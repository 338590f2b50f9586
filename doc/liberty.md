# Characterisation

The characteriser in `char/` simulates each cell's extracted netlist in ngspice and writes the Liberty files and the timed Verilog models of the library. It uses the netlist that `signoff extract` writes to `build/extracted/NAME.spice` and the kit's combined device models (`libs.tech/combined/sky130.lib.spice`), which are the netlist and models that the sign-off simulates again.

The library has two Liberty files at each corner, because the GDI cells need slew thresholds of their own.

| library | cells | slew thresholds | energy counted from | files |
|---|---|---|---|---|
| ep_weave | ep_tspc_dff, ep_tspc_dffe, ep_tspc_latch, ep_fill_1, ep_fill_2, ep_fill_4 | 20 and 80 % of VDD | the supply | `lib/ep_weave__tt.lib`, `lib/ep_weave__ss.lib`, `lib/corners/ep_weave__{ff,sf,fs}.lib` |
| ep_weave_gdi | ep_gdi_and2, ep_gdi_mux2a, ep_gdi_mux2 | 45 and 60 % of VDD | the supply and every input source | `lib/ep_weave_gdi__tt.lib`, `lib/ep_weave_gdi__ss.lib`, `lib/corners/ep_weave_gdi__{ff,sf,fs}.lib` |

Both libraries measure delays at 50 % of VDD on input and output. The corners are those of the specification. CI characterises tt and ss on every run. `make corners` characterises ff, sf and fs into `lib/corners/`, and `doc/corners.md` records the digest of each of those files, of the netlists they came from and of the characteriser's sources, which CI compares with its own.

| corner | process | VDD (V) | temperature (C) | written by |
|---|---|---|---|---|
| tt | tt | 3.3 | 25 | `make liberty`, and every CI run |
| ss | ss | 3.0 | 100 | `make liberty`, and every CI run |
| ff | ff | 3.6 | -40 | `make corners` |
| sf | sf | 3.3 | 25 | `make corners` |
| fs | fs | 3.3 | 25 | `make corners` |

## Running it

```
make liberty          # lib/ep_weave*__tt.lib and __ss.lib
make -j8 corners-liberty  # lib/corners/ep_weave*__ff.lib, __sf.lib and __fs.lib alone
make models           # verilog/*.v from the typical Liberty
make -j2 OUT=build    # everything into build/, as CI does
make gdi-levels       # the GDI output levels at five corners, into doc/gdi_levels.md
make dynamic-hold     # the longest CLK phases at five processes, into doc/dynamic_hold.md
```

Each cell and corner is one make job, `tclsh char/characterise.tcl CELL CORNER`. It writes one ngspice deck into its own run folder `build/char/CORNER/CELL/` and runs every simulation of the cell in that one ngspice process with one thread. Between runs the deck changes its parameters with `alterparam` and `reset`, so the models load once. The job reads every `.meas` result and stops with the cell, the arc, the side state and the grid point when a measurement is missing, failed or unreadable. The results go to `build/char/CORNER/CELL.dict`, from which `char/liberty.tcl` writes each library. Liberty and models are generated files. Edit `char/setup.tcl` or the cell netlists, never the outputs.

A sequential cell takes far longer than a combinational one, because every constraint point is a bisection. In the CI run of a clean clone of commit 394b95b, on a machine of eight cores with two make jobs, each cell and corner took these times, and the whole of `.ci/run` took 38 min 22 s.

| cell | tt (s) | ss (s) |
|---|---|---|
| ep_tspc_dffe | 723 | 770 |
| ep_tspc_dff | 370 | 384 |
| ep_tspc_latch | 231 | 235 |
| the three GDI cells | 87 | 106 |
| the three fill cells | 18 | 29 |

A whole `.ci/run` of a clean clone of commit a6bb5a8 with an empty HOME, pinned to two cores (`taskset -c 0,1`) of a machine of eight, took 31 min 8 s. On that run ep_tspc_dffe took 405 s at tt and 380 s at ss, ep_tspc_dff 170 s and 193 s, ep_tspc_latch 146 s and 107 s, and signoff's spec check 417 s. The spec check runs the divider, chain, toggle-rate and energy benches at tt and ss and the 20 mismatch samples of the divider and energy benches. The same run of commit 2e8da56, before the toggle-rate and energy benches, took 20 min 52 s, with the spec check at 161 s and ep_tspc_dffe at 338 and 343 s. A machine that runs ngspice at half this speed would take about 62 min, over CI's limit of 60 min on two cores, so signoff/pending keeps the budget open. The sequential characterisation is the largest part.

## Tables

Every arc has 5 by 5 tables of delay, output transition and energy. Each table states its own index, and the library templates count the loads 1 to 5 as the kit's do. The index is the input transition between the library's slew thresholds and the total load on the output. The loads are 0.05, 0.125, 0.25, 0.5 and 1 times the load that the cell is rated to drive, which is also its `max_capacitance`.

| library | input transitions (ns) | ramp from 0 to VDD (ns) | rated load |
|---|---|---|---|
| ep_weave_gdi | 0.025, 0.05, 0.1, 0.2, 0.4 | 0.167, 0.333, 0.667, 1.33, 2.67 | 20 fF, so loads of 1, 2.5, 5, 10 and 20 fF |
| ep_weave | 0.05, 0.1, 0.2, 0.4, 0.8 | 0.083 to 1.33 | per cell |

The driver is a straight ramp from 0 to VDD, stated in each header as the library's `normalized_driver_waveform`. Every run starts from the DC operating point of the state before the edge, the edge starts at 0.1 ns, and the run ends 3 ns after the ramp. Inputs that do not switch sit at a rail.

A delay or transition at a grid point is that of the slowest side state that the function allows. For ep_gdi_and2 the A arc has one side state (B = 1) and the B arc one (A = 1). For the multiplexers each data input has two (the other data input at 0 or 1) and S has two (A0 = 0 and A1 = 1, A0 = 1 and A1 = 0), so the S arc is non-unate and takes the slower of S rising and S falling for each output edge. S_N of ep_gdi_mux2a switches together with S in every run, as their complementary pair requires, and has no arc of its own. Because S_N opens the auxiliary PMOS from the start of a slow S ramp, the S to Y fall of ep_gdi_mux2a is negative at the slowest transitions and smallest loads (-85 ps at 0.4 ns and 1 fF at tt). Timing tools that clamp negative delays read those entries as zero.

## Slew thresholds of the GDI library

The outputs of ep_gdi_and2 and ep_gdi_mux2 pass each level through one device, so they never reach the rails. A 20 to 80 % transition is never completed, so the GDI library measures transitions between 45 and 60 % of VDD. The pair must lie inside the levels that every output reaches at every corner. doc/gdi_levels.md lists, for ff, sf and fs as well as tt and ss, the least high level and the greatest low level at the end of any run of the grid. The least multiple of 5 % above every low level is 45 % (sf, 43.8 %), and the greatest below every high level is 60 % (fs, 61.5 %). ep_gdi_mux2a swings rail to rail and uses the same library thresholds.

The test `char_levels_derive` in tests/test_char.tcl derives the pair from that file and compares it with the library's setting, and other tests refuse a pair just past a level. The report records the digest of each netlist that it ran on, and CI fails when a redrawn cell no longer matches, so that `make gdi-levels` is run again.

## Pin capacitance

A pin's capacitance is its charge over swing as the sign-off measures it, which is the charge that the input source delivers during an edge divided by VDD. It is measured at the smallest input transition and the smallest load, in every state of the other inputs and on both edges, and Liberty states the greatest of these. For a GDI diffusion input that is the state in which the input drives the output through a pass device, so the figure includes the output node and the smallest load of 1 fF.

| cell | pin | state of the figure (tt) | tt (fF) | ss (fF) |
|---|---|---|---|---|
| ep_gdi_and2 | A | B = 0, A rising | 3.17 | 2.96 |
| ep_gdi_and2 | B | A = 1, B falling | 3.94 | 4.12 |
| ep_gdi_mux2a | A0 | S = 0, A1 = 0, A0 rising | 7.03 | 7.14 |
| ep_gdi_mux2a | A1 | S = 1, A0 = 0, A1 rising | 6.88 | 6.98 |
| ep_gdi_mux2a | S | A0 = 1, A1 = 0, S rising | 5.17 | 5.09 |
| ep_gdi_mux2a | S_N | A0 = 0, A1 = 1, S falling | 4.68 | 4.60 |
| ep_gdi_mux2 | A0 | S = 0, A1 = 0, A0 rising | 3.69 | 4.44 |
| ep_gdi_mux2 | A1 | S = 1, A0 = 0, A1 falling | 3.90 | 4.08 |
| ep_gdi_mux2 | S | A0 = 1, A1 = 0, S rising | 4.30 | 4.22 |

A driver of a diffusion input also charges the load on Y through the pass device, which Liberty cannot state. Count that load on the driving net when you size the driver.

## Leakage

Leakage is the power that every source delivers at the DC operating point of each legal input state, with the simulator's minimum conductance set to 1e-15 S so that it does not swamp the cells' own leakage. Liberty gives each state as a `leakage_power` group and their mean as `cell_leakage_power`.

## Energy

A GDI cell draws its output charge through its diffusion inputs rather than its VDD pin. With B = 1 and A rising, ep_gdi_and2 charges Y from the driver of B while its own supply current is near zero. The energy of a transition in ep_weave_gdi is therefore the energy delivered by VDD and every input source over the run, less the leakage over the run, less what a power tool adds by itself, which is half C V^2 for the load and half C V^2 for the capacitance of each input pin that switches. The result is often negative, because a reduced-swing output swings less than the full VDD that the power tool charges it with. The sum of the cell's energy and the power tool's terms is the energy that the cell really draws.

The static library ep_weave counts the supply alone, less leakage and less C V^2 of the load on a rising output, which is the sign-off's own definition.

The sign-off compares energy from the supplies only, which cannot describe a GDI cell, so the configuration puts energy under `[models] differs` with that reason, and signoff prints energy as not compared for every cell. The check of energy is the project's power test, described under Second opinions.

## Flip-flops and latch

ep_tspc_dff and ep_tspc_dffe are `ff` groups clocked on the rising edge of CLK (ep_tspc_dffe with `next_state : "D | !E"`), and ep_tspc_latch is a `latch` group that passes D while CLK is low (`enable : "!CLK"`). Each run of a sequential cell is a short clock sequence in ngspice. CLK starts low, a rising edge at 1 ns stores the old value, CLK falls 4 ns later, the data inputs move 2 ns before the measured rising edge at 9 ns, and the run ends before CLK would fall again. Every phase lasts 4 ns, so the output settles inside it at every grid point. One ngspice process, driven through a pipe, runs every simulation of a cell and corner, so the models load once.

| cell | arc | timing_type | input states |
|---|---|---|---|
| ep_tspc_dff | CLK to Q, CLK to Q_N | rising_edge | D |
| ep_tspc_dffe | CLK to Q, CLK to Q_N | rising_edge | the slowest of the states that give each edge (Q rises with D = 1 and E = 1, or with E = 0) |
| ep_tspc_latch | CLK to Q_N | falling_edge, the edge that opens it | D |
| ep_tspc_latch | D to Q_N | combinational, negative_unate | CLK low |

Setup and hold come from a bisection on each point of 3 by 3 tables of CLK and data slews (0.05, 0.2 and 0.8 ns). A point passes only when the output keeps its old value until the clock edge begins (for a flip-flop, the start of the capturing CLK ramp, because at ff a slow CLK edge moves the output before the edge's middle), settles within 10 % of the correct rail before the phase ends, and its delay (from CLK, or from D for the latch) is at most 10 % over the delay at a relaxed point, 2 ns from the edge. Reading the captured value at 50 % would place the latch's setup inside the band in which its output stays at a mid level for the whole phase. The bisection first tries both ends of each bracket and stops with an error when they do not differ. It then halves every open bracket in one ngspice batch a step until the bracket is 1 ps wide, which takes 12 steps. It stops with an error when 14 steps are not enough. The table states the passing end.

| pin | checks |
|---|---|
| D | setup_rising and hold_rising, both edges |
| E of ep_tspc_dffe | setup_rising for both edges, hold_rising of a falling E, and hold_falling of a rising E |

E disturbs ep_tspc_dffe only with D = 0. Its runs keep D = 0, with Q = 1 before a rising E and Q = 0 before a falling one. A rising E while CLK is high drops Q without a clock edge, so its hold is stated to the falling CLK edge. The pulse widths `min_pulse_width_high` and `min_pulse_width_low` of CLK are the widest of the three CLK slews and both stored values, by the same rule. The latch states only its low phase, because its high phase only holds.

CLK of each sequential cell also carries the user attributes `ep_max_clock_low` and `ep_max_clock_high`, in ns, which are the longest phases after which the cell still holds both values (doc/dynamic_hold.md). They are the least over the processes tt, ss, ff, sf and fs at 100 C and 3.6 V, the same in every corner's file. A value of 1e+07 ns is a lower bound, the longest phase tried. OpenSTA and Yosys read these attributes without warning and check nothing against them.

Pin CLK carries its own `internal_power` for edges that change no output, one group for each state of the data inputs (`when`). Its rise_power and fall_power tables give, at each of the five slews, the energy of CLK rising and of CLK falling in a cycle that stores the value the cell already holds. In some states a rising CLK returns charge to VDD through its coupling to the clocked PMOS devices, so that figure is negative, and the falling edge draws the charge back. In such a run the output must not cross the middle and must end within 10 % of its rail. ep_tspc_dffe holding a 0 lifts Q by about 0.35 V at tt on each rising edge, before stage 2 discharges Y, and that glitch belongs to the run.

The leakage of a sequential cell is taken in each state with CLK low and high. A stored state has no operating point of its own, so each state's operating point starts from the node voltages at the end of a run that stores it. Pin capacitance is the greatest charge over swing of any input edge in the runs at the least slew and load. Energy is that of the supply, less leakage and less C V^2 of every output load that rises, Q and Q_N alike.

signoff's arcs check simulates the setup and hold items at one grid point of each table, with its own definition of a disturbed cell. It does not simulate hold_falling of E, since its own input sequences never move E there, or the pulse widths. The project's checks of these are the pass-rule and bisection tests in tests/test_seq.tcl and the sweep of the latch in tests/test_seq_hand.tcl. signoff's logic check walks E of ep_tspc_dffe while CLK is high, which the cell forbids, so those items stand in signoff/pending with that reason.

## Verilog models

`char/verilog.tcl` reads the typical Liberty and writes `verilog/NAME.v` for every cell with an output. The function becomes an `assign` or, for the flip-flops and the latch, a clocked process. Each arc becomes a specify path whose rise and fall delays are the table entries at the middle of the index, as the first line of each file states. ep_gdi_mux2a carries its complementary pair in Liberty as the user attribute `ep_complement_of` on S_N, and its model drives Y to X whenever S and S_N are equal.

The sequential models take their setup, hold and pulse-width checks from the middle entry of each constraint table (0.2 ns slews of CLK and data), with a notifier that drives the stored value to X. A setup and hold of the same edges become one `$setuphold`, which accepts a negative limit. A lone check with a negative limit is written as 0. Icarus Verilog parses timing checks but does not run them, so each model repeats its checks in plain Verilog, which you enable with `iverilog -DEP_WEAVE_TIMING_CHECKS`. Two rules hold in every simulation: the stored value goes to X when a CLK phase lasts longer than `ep_max_clock_low` or `ep_max_clock_high`, and the model of ep_tspc_dffe drives Q to X when E changes while CLK is high. With a negative hold the cell keeps the old value when D changes just before the edge, while the model takes the new one, because Icarus Verilog does not delay the data of `$setuphold`.

## Second opinions

tests/test_char_hand.tcl reads `lib/ep_weave_gdi__tt.lib` and compares figures with hand calculations. The device currents, thresholds and operating points that it uses were read once from ngspice with the decks in tests/cases/char_hand/, and are stated in the test.

| figure | hand calculation | hand | Liberty | tolerance |
|---|---|---|---|---|
| ep_gdi_and2 B to Y fall, 0.025 ns, 20 fF | the saturated NMOS, its gate at VDD, discharges Y (load, wiring, junctions and overlaps) from its DC level of 2.665 V to VDD/2 | 105.6 ps | 105.8 ps | 25 % |
| ep_gdi_and2 pin A | gate capacitance from the model's oxide thickness, overlaps, wiring and the Miller share of the gate-drain overlap in the state of the figure | 3.33 fF | 3.17 fF | 20 % |
| ep_gdi_and2 A to Y rise energy, 0.025 ns, 10 fF | C VDD dV of the load and Y's own capacitance | 45.5 fJ | 42.9 fJ drawn | 25 % |
| the same arc | the study of GDI input energy (`make study-gdi-energy`), whose sources deliver 41.6 fJ on B, 9.7 fJ on A and -6.3 fJ from VDD over 10 ns | 45.0 fJ | 42.9 fJ drawn | 10 % |

The power test rebuilds the energy drawn from all sources for every arc of the three GDI cells at 0.025 ns and 10 fF, by adding the power tool's terms back to the Liberty energy. A rise fed from an input that does not switch is compared with C VDD dV. A rise fed through the switching diffusion input costs less, because that input delivers Y's charge while its ramp is still below VDD, so its hand figure is a ramp charging C through the resistance of the pass path. A fall returns Y's charge to VSS or to the falling input, and its drawn energy must lie between the load's energy returned into a falling input and the charge of the rising pins at VDD. Every rise lies above every fall's upper bound, so swapped edges fail. The run of the test in `make test` names each figure.

## Figures at 0.1 ns and 5 fF

The figures below are table entries of `lib/ep_weave_gdi__tt.lib` and `lib/ep_weave_gdi__ss.lib` at input transition 0.1 ns and load 5 fF, from `make liberty` at commit c2f2d7c. The CI run of the same code rebuilt identical files (signoff's rebuilt items). Transitions are between 45 and 60 % of VDD. Energy is the library's definition above, so it is negative where the cell draws less than the power tool charges for the load and the switching inputs. The kit rows give the delays of the kit's thick-oxide library sky130_fd_sc_hvl at the same point (tt_025C_3v30 and ss_100C_3v00). That library is not installed on this machine, so its figures were not read from its files here.

At tt, 3.3 V, 25 C:

| cell | arc | delay rise / fall (ps) | transition rise / fall (ps) | energy rise / fall (fJ) | input pin capacitance (fF) |
|---|---|---|---|---|---|
| ep_gdi_and2 | A to Y | 295 / 433 | 177 / 334 | -22.1 / -46.7 | 3.17 |
| ep_gdi_and2 | B to Y | 51 / 92 | 228 / 46 | -38.5 / -53.0 | 3.94 |
| ep_gdi_mux2a | A0 to Y | 49 / 64 | 133 / 73 | -29.0 / -85.9 | 7.03 |
| ep_gdi_mux2a | A1 to Y | 49 / 64 | 133 / 73 | -31.4 / -82.7 | 6.88 |
| ep_gdi_mux2a | S to Y | 191 / 86 | 47 / 30 | 15.8 / -51.1 | 5.17 (S_N 4.68) |
| ep_gdi_mux2 | A0 to Y | 177 / 213 | 64 / 355 | -0.8 / -70.2 | 3.69 |
| ep_gdi_mux2 | A1 to Y | 51 / 92 | 228 / 46 | -38.6 / -51.1 | 3.90 |
| ep_gdi_mux2 | S to Y | 294 / 432 | 177 / 333 | 28.8 / -25.8 | 4.30 |
| sky130_fd_sc_hvl__and2_1 | A to X | 226 / 287 |  |  |  |
| sky130_fd_sc_hvl__mux2_1 | S to X | 252 / 549 |  |  |  |

At ss, 3.0 V, 100 C:

| cell | arc | delay rise / fall (ps) | transition rise / fall (ps) | energy rise / fall (fJ) | input pin capacitance (fF) |
|---|---|---|---|---|---|
| ep_gdi_and2 | A to Y | 334 / 542 | 410 / 522 | -16.2 / -37.5 | 2.96 |
| ep_gdi_and2 | B to Y | 96 / 140 | 457 / 45 | -31.3 / -42.8 | 4.12 |
| ep_gdi_mux2a | A0 to Y | 85 / 103 | 146 / 73 | -21.8 / -68.6 | 7.14 |
| ep_gdi_mux2a | A1 to Y | 84 / 103 | 146 / 73 | -23.8 / -66.0 | 6.98 |
| ep_gdi_mux2a | S to Y | 225 / 128 | 57 / 35 | 3.5 / -45.2 | 5.09 (S_N 4.60) |
| ep_gdi_mux2 | A0 to Y | 283 / 326 | 64 / 529 | 10.8 / -59.1 | 4.44 |
| ep_gdi_mux2 | A1 to Y | 96 / 141 | 458 / 45 | -31.4 / -41.2 | 4.08 |
| ep_gdi_mux2 | S to Y | 334 / 540 | 410 / 520 | 20.3 / -24.3 | 4.22 |
| sky130_fd_sc_hvl__and2_1 | A to X | 394 / 485 |  |  |  |
| sky130_fd_sc_hvl__mux2_1 | S to X | 447 / 1026 |  |  |  |

An input transition of 0.1 ns between 45 and 60 % is a ramp of 0.667 ns, four times slower than a 0.1 ns transition between 20 and 80 %, which is how the kit's sky130_fd_sc_hd Liberty on this machine states its index. The GDI table entry at 0.025 ns has the same 0.167 ns ramp. There, at 5 fF, ep_gdi_and2 A to Y takes 100 / 253 ps at tt and 142 / 371 ps at ss, and ep_gdi_mux2a S to Y 85 / 66 ps at tt and 104 / 82 ps at ss.

If the thick-oxide library states its index as sky130_fd_sc_hd does, its figures are at that ramp too, and there both GDI cells are faster than the kit's cells on both edges at tt and ss, because each is a single stage of pass devices with no output stage. The fall of ep_gdi_and2 from A is its slower edge, because its PMOS pulls Y towards VSS only once A has fallen a threshold below Y. At the slower 0.667 ns ramp the rise of ep_gdi_and2 from A follows the input ramp and takes longer than the kit's 226 ps at tt. The outputs are not buffered, so the delays grow with the load on Y and depend on the driver of each diffusion input, which the tables model as an ideal ramp.

## Checks

| check | what it judges |
|---|---|
| signoff liberty | OpenSTA and Yosys read both files at tt and ss without warning, and pins, area, conditions and arcs agree with the other views |
| signoff arcs | delays and transitions at sampled grid points within 5 % or 2 ps of a fresh ngspice run, pin capacitance and leakage within a factor of 1.35 |
| signoff arcs, sequential cells | each setup and hold at one grid point: the cell works at the stated value and is disturbed when it is shortened |
| signoff logic | the generated models against the transistors at tt and ss |
| signoff rebuilt | the committed Liberty and models equal the ones just built |
| tests/test_char.tcl | deck, measurement reading, worst side state, Liberty writer and reader, Verilog generator, slew thresholds |
| tests/test_char_hand.tcl | a delay and a pin capacitance of ep_gdi_and2 against hand calculations, and the power test of the GDI cells |
| tests/test_seq.tcl | the pass rule of a constraint, the bisection, waveform reading and the runs' sources |
| tests/test_seq_hand.tcl | CLK to Q of ep_tspc_dff against a deck derived from the capture bench, and the latch's setup against a sweep |
| tests/test_seq_power.tcl | the energy of the three sequential cells against a second simulation and a hand sum of C V^2 |
| tests/test_verilog_seq.tcl | the sequential models in Icarus Verilog: capture, violations, the E rule and the dynamic hold |
| tests/test_hold.tcl, tests/test_hold_hand.tcl | the dynamic hold report and reader, and hand figures of the nodes that lose the state |

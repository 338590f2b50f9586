# Characterisation

The characteriser in `char/` simulates each cell's extracted netlist in ngspice and writes the Liberty files and the timed Verilog models of the library. It uses the netlist that `signoff extract` writes to `build/extracted/NAME.spice` and the kit's combined device models (`libs.tech/combined/sky130.lib.spice`), which are the netlist and models that the sign-off simulates again.

The library has two Liberty files at each corner, because the GDI cells need slew thresholds of their own.

| library | cells | slew thresholds | energy counted from | files |
|---|---|---|---|---|
| ep_weave | ep_tspc_dff, ep_tspc_dffe, ep_tspc_latch, ep_fill_1, ep_fill_2, ep_fill_4 | 20 and 80 % of VDD | the supply | `lib/ep_weave__tt.lib`, `lib/ep_weave__ss.lib`, `lib/corners/ep_weave__{ff,sf,fs}.lib` |
| ep_weave_gdi | ep_gdi_and2, ep_gdi_mux2a, ep_gdi_mux2 | 45 and 60 % of VDD | the supply and each input at the rail its driver ends on | `lib/ep_weave_gdi__tt.lib`, `lib/ep_weave_gdi__ss.lib`, `lib/corners/ep_weave_gdi__{ff,sf,fs}.lib` |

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
make -j$(nproc) liberty          # lib/ep_weave*__tt.lib and __ss.lib
make -j$(nproc) corners-liberty  # lib/corners/ep_weave*__ff.lib, __sf.lib and __fs.lib alone
make models                      # verilog/*.v from the typical Liberty
make -j$(nproc) OUT=build        # everything into build/, as CI does
make gdi-levels                  # the GDI output levels at five corners, into doc/gdi_levels.md
make dynamic-hold                # the longest CLK phases at five processes, into doc/dynamic_hold.md
make sta-stage                   # OpenSTA on the stage against an ngspice sweep of its setup
```

A combinational cell at one corner is one make job, `tclsh char/characterise.tcl CELL CORNER`. It writes one ngspice deck into its own run folder `build/char/CORNER/CELL/` and runs every simulation of the cell in that one ngspice process with one thread. Between runs the deck changes its parameters with `alterparam` and `reset`, so the models load once. The job reads every `.meas` result and stops with the cell, the arc, the side state and the grid point when a measurement is missing, failed or unreadable. The results go to `build/char/CORNER/CELL.dict`, from which `char/liberty.tcl` writes each library. Liberty and models are generated files. Edit `char/setup.tcl` or the cell netlists, never the outputs.

A sequential cell at one corner runs as several make jobs, one for each part of its figures.

| part | figures | ep_tspc_dff | ep_tspc_dffe | ep_tspc_latch |
|---|---|---|---|---|
| delays | arcs, pin capacitance, CLK energy, leakage | yes | yes | yes |
| D | setup and hold of D | 60 problems | 60 problems | 60 problems |
| E | setup and holds of E | | 36 problems | |
| CLK | `min_pulse_width_high` and `_low` | 12 problems | 12 problems | 6 problems |

Each part is `tclsh char/characterise.tcl CELL CORNER PART`, with its own run folder `build/char/CORNER/CELL.PART/` and one ngspice process with one thread, driven through a pipe. It writes `build/char/CORNER/CELL.PART.part`, and `tclsh char/characterise.tcl CELL CORNER merge` joins the parts into `CELL.dict`. The merge stops when a part is missing, belongs to another cell or corner, or is not a result file. Each part prints the runs that its constraint search took, and the merge prints the sum for the cell, for example `char: ep_tspc_dff at tt, every part: 72 problems in 404 runs, 5.61 a problem`. Run `make` with a job for each core (`-j$(nproc)`), because the D parts take longest.

## Budget

Most of the characterisation's time goes to the constraint searches of the sequential cells. A cold bisection to 1 ps from the ends of 2 ns and -1 ns takes 14 runs (15 for the two slowest pulse brackets), of which one is the relaxed run, so the 174 problems a corner of the 3 by 3 tables took 14.1 runs each. The tables now hold 246 problems a corner, because D takes five data slews. A warm search that only halved took 7.48 runs a problem at tt and at ss (1841 and 1839 runs, `.ci/run` of commit 900b7f0). The search described under Constraints and pulse widths, which aims by the push-out score, took these runs at commit b4a1b7c (`make liberty` for tt and ss, `make corners` for ff, sf and fs; every part prints its count, and CI prints the same). The counts include the relaxed runs, 84 a corner.

| cell | problems | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| ep_tspc_dff | 72 | 404 | 396 | 412 | 432 | 412 |
| ep_tspc_dffe | 108 | 621 | 614 | 648 | 640 | 608 |
| ep_tspc_latch | 66 | 442 | 420 | 452 | 445 | 421 |
| all three | 246 | 1467 | 1430 | 1512 | 1517 | 1441 |
| runs a problem | | 5.96 | 5.81 | 6.15 | 6.17 | 5.86 |

### CI on two cores

`.ci/run` prints the time of each phase as the phase ends and a table of all phases at the end. Whole runs on clean clones with an empty HOME, each pinned to two cores (`taskset -c 0,1`, `2,3` or `4,5`) of one machine of eight, took these times. The three runs of the last columns ran side by side, so they compare with each other but each took longer than it would alone; the runs of 2d3ed6a and 900b7f0 ran alone, one after the other, on another day.

| phase | 2d3ed6a | 900b7f0 | 9fff461 | f2a9474 | f473d9e |
|---|---|---|---|---|---|
| packages and `make test` | 6 min 21 s | 6 min 10 s | 8 min 07 s | 8 min 23 s | 5 min 12 s |
| `make -j2 OUT=build` | 20 min 50 s | 13 min 20 s | 18 min 06 s | 16 min 10 s | 16 min 02 s |
| the synthesiser's cases and the report digests | 16 s | 22 s | 26 s | 30 s | 28 s |
| `make -j2 bench-tspc` | 2 min 30 s | 3 min 9 s | 4 min 46 s | 4 min 42 s | 4 min 39 s |
| `signoff run` | 13 min 35 s | 14 min 24 s | 16 min 40 s | 17 min 25 s | 11 min 15 s |
| whole run | 43 min 36 s | 37 min 25 s | 48 min 05 s | 47 min 10 s | 37 min 36 s |

9fff461 has the constraint search that only halves, f2a9474 the scored search (described above), and f473d9e adds test files run as parallel jobs, the toggle-rate search of at most 10 runs a mode (doc/performance.md), the mode-change run's idle time of 10 clocks (doc/stage.md) and faults that redraw one cell and run only the item that catches them. All five runs passed. Inside `signoff run` the checks run side by side; the longest took, for 9fff461, f2a9474 and f473d9e:

| check | 9fff461 | f2a9474 | f473d9e |
|---|---|---|---|
| spec | 720 s | 753 s | 636 s |
| logic | 397 s | 387 s | 287 s |
| arcs | 292 s | 288 s | 202 s |
| faults | 279 s | 289 s | 37 s |

Within spec, each bench's decks took, at tt / ss, in seconds of one core: the divider 121.9 / 114.1 against 57.4 / 56.8, the toggle-rate search 212.4 / 207.5 against 115.9 / 157.8, the chain 87.0 / 79.9 against 83.0 / 77.9 (f2a9474 against f473d9e). The energy bench with its 20 mismatch samples at tt took 304.6 and 408.0 s; its code did not change, so that difference is the machine's. The characterisation of the sequential cells took 1835.7 s of CPU for 9fff461 and 1610.9 s for f2a9474; their constraint parts alone took 1246.4 and 1033.2 s.

On a run alone, on a day on which this machine took 37 min 25 s for 900b7f0, f2a9474 took 49 min 55 s, and parts whose code had not changed ran 26 to 75 % slower than on the day of 900b7f0. Times of different days on this machine differ by more than the changes between commits, so only runs side by side compare commits.

On a later day, whole runs side by side on two cores each took 15 min 10 s for both 4e5ebc7 and 5f15762, and then 15 min 38 s for 4e5ebc7 beside 15 min 51 s for 626fafc. 4e5ebc7 runs what f473d9e runs, as the commits between them change documents and a variable's name. 5f15762 and 626fafc add tests/test_stage_models.tcl, 23 Icarus Verilog runs of under 1 s in all, and the models' dynamic hold of each stored value; in the second pair `make test` took 2 min 35 s against 2 min 39 s and signoff's logic check 128 s against 131 s. On that day this machine ran 4e5ebc7 in 0.42 times the 37 min 36 s that f473d9e took in the table above.

On a third day, runs side by side on two cores each took 17 min 57 s for e9fc8ae and 17 min 46 s for 3b53f77. e9fc8ae adds tests/test_model_hold.tcl (33 Icarus Verilog runs, 3.0 s), 36 more dynamic-hold cases in tests/test_verilog_seq.tcl (3.9 s against 2.8 s) and the models' limit of each data level. `make test` took 3 min 17 s against 3 min 03 s, and signoff's logic check 133 s against 127 s.

Another machine of the same kind took 51 min 24 s for 2d3ed6a, 1.18 times the 43 min 36 s of this machine on the day of 900b7f0. Scaled by the runs side by side (f473d9e took 0.78 times as long as 9fff461, and 900b7f0 0.86 times as long as 2d3ed6a; 9fff461 runs what 900b7f0 runs, as the commits between them change documents and how two tools read their command lines), f473d9e would take about 35 min there. That is an estimate from ratios, not a run on that machine.

The parts still to come add runs. Estimated from the figures of the f473d9e run, in CPU seconds and in minutes on two cores:

| part | what it adds | CPU (s) | two cores |
|---|---|---|---|
| the static cells ep_inv_1, ep_inv_4, ep_cmos_and2, ep_cmos_or2, ep_tie and ep_guard | characterisation of five combinational cells at tt and ss (the three GDI cells took 212.8 s), about 22 logic items at 8.2 s and 60 arcs at 0.56 s | 600 | 5 min |
| a drive variant of ep_tspc_dff | characterisation as ep_tspc_dff (444.8 s at tt and ss), 8 logic items, 50 arcs | 540 | 4.5 min |
| the conventional stage ep_div23_cmos | the divider, toggle-rate and energy benches at tt and ss and the 20 energy samples, as for ep_div23_gdi | 800 | 7 min |
| the working block | a larger routed block and a gate-level run in Icarus | 120 | 1 to 2 min |

With all four the run would take about 55 min on this machine in the conditions of the f473d9e run, inside CI's 60 min but above the target of 40 min. The phases that then exceed their share are the characterisation (about 23 min with the new cells) and `signoff run` (about 20 min with the new stage's benches and samples), because each cell and stage adds its own simulations and two cores run them; signoff/pending keeps the budget open.

## Tables

Every arc has 5 by 5 tables of delay, output transition and energy. Each table states its own index, and the library templates count the loads 1 to 5 as the kit's do. The index is the input transition between the library's slew thresholds and the total load on the output. The loads are 0.05, 0.125, 0.25, 0.5 and 1 times the load that the cell is rated to drive, which is also its `max_capacitance`.

| library | input transitions (ns) | ramp from 0 to VDD (ns) | rated load |
|---|---|---|---|
| ep_weave_gdi | 0.02, 0.05, 0.1, 0.4, 1.2 | 0.133, 0.333, 0.667, 2.67, 8.0 | 20 fF, so loads of 1, 2.5, 5, 10 and 20 fF |
| ep_weave, CLK and E | 0.05, 0.1, 0.2, 0.4, 0.8 | 0.083 to 1.33 | per cell |
| ep_weave, D of ep_tspc_dff, ep_tspc_dffe and ep_tspc_latch | 0.05, 0.1, 0.2, 1.5, 12 | 0.083 to 20 | per cell |

D of the flip-flops and the latch can be driven by a GDI output, so its index reaches the slowest GDI output at its rated load (see Slews between the two libraries). The middle entry of every index is the same, 0.1 ns in ep_weave_gdi and 0.2 ns in ep_weave, which is where the Verilog models read their delays.

The driver is a straight ramp from 0 to VDD, stated in each header as the library's `normalized_driver_waveform`. Every run starts from the DC operating point of the state before the edge, the edge starts at 0.1 ns, and the run ends 3 ns after the ramp. Inputs that do not switch sit at a rail.

A delay or transition at a grid point is that of the slowest side state that the function allows. For ep_gdi_and2 the A arc has one side state (B = 1) and the B arc one (A = 1). For the multiplexers each data input has two (the other data input at 0 or 1) and S has two (A0 = 0 and A1 = 1, A0 = 1 and A1 = 0), so the S arc is non-unate and takes the slower of S rising and S falling for each output edge. S_N of ep_gdi_mux2a switches together with S in every run, as their complementary pair requires, and has no arc of its own. Because S_N opens the auxiliary PMOS from the start of a slow S ramp, the S to Y fall of ep_gdi_mux2a is negative at the slowest transitions and smallest loads (-509 ps at 1.2 ns and 1 fF at tt). Timing tools that clamp negative delays read those entries as zero.

## Slew thresholds of the GDI library

The outputs of ep_gdi_and2 and ep_gdi_mux2 pass each level through one device, so they never reach the rails. A 20 to 80 % transition is never completed, so the GDI library measures transitions between 45 and 60 % of VDD. The pair must lie inside the levels that every output reaches at every corner. doc/gdi_levels.md lists, for ff, sf and fs as well as tt and ss, the least high level and the greatest low level at the end of any run of the grid. The least multiple of 5 % above every low level is 45 % (sf, 43.8 %), and the greatest below every high level is 60 % (fs, 61.5 %). ep_gdi_mux2a swings rail to rail and uses the same library thresholds.

The test `char_levels_derive` in tests/test_char.tcl derives the pair from that file and compares it with the library's setting, and other tests refuse a pair just past a level. The report records the digest of each netlist that it ran on, and CI fails when a redrawn cell no longer matches, so that `make gdi-levels` is run again.

## Slews between the two libraries

OpenSTA measures a slew at the thresholds of the library whose pin drives the net. When the net reaches a pin of a library with other thresholds, OpenSTA scales the slew by the ratio of the two threshold spans. A transition of ep_weave_gdi (45 to 60 %, a span of 15 %) therefore reaches an ep_weave pin (20 to 80 %, a span of 60 %) four times as long, and a transition of ep_weave reaches a GDI pin a quarter as long. In the stage ep_div23_gdi at tt, the multiplexer's output slew of 0.605 ns reaches D of the second flip-flop as 2.42 ns. A GDI output never completes a 20 to 80 % transition, so the converted slew extends its 45 to 60 % part, and the ep_weave tables take it as a straight ramp of that slew.

Any GDI output can drive D of ep_tspc_dff, ep_tspc_dffe or ep_tspc_latch, so the index of that pin reaches 12 ns. That lies above the greatest converted transition of every GDI output at its rated load of 20 fF, at every corner, over the whole input index of the GDI tables.

| corner | greatest GDI transition at 20 fF (45 to 60 %, ns) | converted (ns) | arc |
|---|---|---|---|
| tt | 1.924 | 7.70 | ep_gdi_mux2, A0 to Y fall |
| ss | 2.483 | 9.93 | ep_gdi_mux2, A1 to Y rise |
| ff | 1.588 | 6.35 | ep_gdi_mux2, A0 to Y fall |
| sf | 2.856 | 11.42 | ep_gdi_mux2, A0 to Y fall |
| fs | 2.885 | 11.54 | ep_gdi_mux2, A1 to Y rise |

The figures come from the Liberty that `make liberty` and `make corners` wrote at commit 8550947. The tests `char_reach_committed_tt` to `_fs` in tests/test_char.tcl compute them from the files and fail when any table that takes the slew of such a D pin stops short of them, and `char_reach_index` fails when the characteriser's index does. The input index of the GDI library itself reaches 1.2 ns, because in the stage the AND drives the multiplexer's A0 with falling slews of up to 1.03 ns at ss and 1.19 ns at sf.

When you time a design, count on each net that drives a GDI diffusion input the load that the cell passes through to Y (see Pin capacitance), because the GDI tables cannot state it. `make sta-stage` times the stage this way. tools/sta_stage.tcl writes the stage's Verilog from cells/ep_div23_gdi.spice, sets MC = 0, adds to each net the wiring of the extracted stage and the passed-through load, and runs OpenSTA at 200 MHz. It reads every table lookup that OpenSTA reports (`report_dcalc`) and fails when a slew lies outside the index of its table. benches/stage_setup.tcl then sweeps, in the extracted stage in ngspice, the CLK edge that captures D2 after Q1 rises, by the characteriser's pass rule, to a step of 1 ps. A run of tests/test_stage_sta.tcl with the Liberty of commit b4a1b7c gave these figures at tt.

| figure | OpenSTA | ngspice sweep |
|---|---|---|
| setup of the second flip-flop, D2 rising through the AND's A and the multiplexer | 189.4 ps | 217.8 ps |
| slew of D2, rising, converted to 20 to 80 % | 1.45 ns | 1.97 ns (2.55 ns in the shortened cycle) |

The bound of that test is 15 % or 20 ps, whichever is larger, and the two lie 28.4 ps apart. Without the passed-through load OpenSTA put D2's slew at half of what the stage shows. OpenSTA takes the worst slew at a pin for every path through it, so its setup on the path from Q1 equals that on the path from FOUT. At ff and sf the comparison does not hold. `make sta-stage STAGE_CORNER=ff` and `STAGE_CORNER=sf` at commit f0919a0 gave OpenSTA setups of 95.5 and 82.6 ps against sweeps of 136.4 and 145.5 ps, 41 and 63 ps apart. The cause was not examined further, and the test runs at tt only. In the same run every slew of the 128 table lookups lay inside its index at tt and ss, and `tclsh tools/sta_stage.tcl -corner ff`, `sf` and `fs` gave the same. FOUT then carries 30.6 fF, over the 20 fF that ep_tspc_dff is rated for, so its CLK to Q_N delay is extrapolated in load. The check reports loads outside the index without failing on them.

## Pin capacitance

A pin's capacitance is its charge over swing as the sign-off measures it, which is the charge that the input source delivers during an edge divided by VDD. It is measured at the smallest input transition and the smallest load, in every state of the other inputs and on both edges, and Liberty states the greatest of these. For a GDI diffusion input that is the state in which the input drives the output through a pass device, so the figure includes the output node and the smallest load of 1 fF.

| cell | pin | state of the figure (tt) | tt (fF) | ss (fF) |
|---|---|---|---|---|
| ep_gdi_and2 | A | B = 0, A rising | 3.17 | 2.96 |
| ep_gdi_and2 | B | A = 1, B falling | 3.93 | 4.11 |
| ep_gdi_mux2a | A0 | S = 0, A1 = 0, A0 rising | 7.03 | 7.14 |
| ep_gdi_mux2a | A1 | S = 1, A0 = 0, A1 rising | 6.88 | 6.99 |
| ep_gdi_mux2a | S | A0 = 1, A1 = 0, S rising | 5.17 | 5.09 |
| ep_gdi_mux2a | S_N | A0 = 0, A1 = 1, S falling | 4.69 | 4.60 |
| ep_gdi_mux2 | A0 | S = 0, A1 = 0, A0 rising | 3.68 | 4.44 |
| ep_gdi_mux2 | A1 | S = 1, A0 = 0, A1 falling | 3.90 | 4.08 |
| ep_gdi_mux2 | S | A0 = 1, A1 = 0, S rising | 4.30 | 4.21 |

A driver of a diffusion input also charges the load on Y through the pass device, which Liberty cannot state. Count that load on the driving net when you size the driver.

## Leakage

Leakage is the power that every source delivers at the DC operating point of each legal input state, with the simulator's minimum conductance set to 1e-15 S so that it does not swamp the cells' own leakage. Liberty gives each state as a `leakage_power` group and their mean as `cell_leakage_power`.

## Energy

A GDI cell draws its output charge through its diffusion inputs rather than its VDD pin. With B = 1 and A rising, ep_gdi_and2 charges Y from the driver of B while its own supply current is near zero. The energy of a transition in ep_weave_gdi is therefore counted where a real driver of each input takes it from a supply. The VDD pin counts in full. Each input counts its charge times the rail on which its driver sits at the end of the edge, so a rising or held-high input counts its charge at VDD, and a falling or held-low input counts nothing, because its driver sinks the charge to ground. An ideal source would take back on a falling edge the energy that it stored on the rising one, and that exchange is never counted. From the sum the library subtracts the leakage over the run and what a power tool adds by itself, which is half C V^2 for the load and half C V^2 for each input pin that switches, at the pin's stated capacitance.

In a power tool this works out as follows. For each transition the tool adds the Liberty energy of the cell, half C V^2 of the load and half C V^2 of each switching input. That sum is what the cell and the drivers of its inputs draw from their supplies, less the drivers' own internal energy, which the tool takes from the drivers' Liberty. The Liberty figure alone is often negative, because a reduced-swing output swings less than the full VDD with which the power tool charges it, and the pins' stated capacitance is the greatest of any input state. Keep the negative entries as they are.

tests/test_gdi_drivers.tcl checks this for one point of every GDI arc at tt. Each input of the cell is driven by a thick-oxide inverter (N 0.42 um, P 0.84 um, L 2 um) from a supply of its own, with 0.1 ns ramps at the inverters' inputs and 5 fF on Y, for one cycle of the switching input (rise at 1 ns, fall at 11 ns, 10 ns to settle after each). The drivers' own energy comes from a separate run of the same inverters loaded by capacitors of the pins' stated capacitance, as the supply energy less C V^2 of that capacitor. The weak inverter puts each pin's 45 to 60 % transition inside the table's index, and the Liberty entries are read at the measured transitions of both edges. Liberty states the greatest energy of the side states, so it is compared with the greatest drawn. The bound is 10 %. A run of the test with the Liberty of commit 8550947 gave:

| cell | arc | drawn by the cell and its drivers, less the drivers' own (fJ) | power tool: Liberty plus its terms (fJ) | difference |
|---|---|---|---|---|
| ep_gdi_and2 | A to Y | 49.2 | 45.0 | -8.4 % |
| ep_gdi_and2 | B to Y | 69.0 | 69.7 | +0.9 % |
| ep_gdi_mux2a | A0 to Y | 122.9 | 122.1 | -0.6 % |
| ep_gdi_mux2a | A1 to Y | 121.7 | 119.8 | -1.5 % |
| ep_gdi_mux2a | S and S_N to Y | 174.3 | 184.7 | +6.0 % |
| ep_gdi_mux2 | A0 to Y | 73.9 | 73.1 | -1.2 % |
| ep_gdi_mux2 | A1 to Y | 68.8 | 70.7 | +2.8 % |
| ep_gdi_mux2 | S to Y | 135.1 | 136.4 | +1.0 % |

The side states of an S arc differ widely. In ep_gdi_mux2 a cycle of S draws 43.2 fJ with A0 = 0 and A1 = 1 and 135.1 fJ with A0 = 1 and A1 = 0, and a power tool charges the greater for both. Counting each input as its ideal source's exchange instead gives a power tool 19.8 fJ for the A arc of ep_gdi_and2, 0.40 of what the cell and its drivers draw. The test characterises ep_gdi_and2 again in a copy of the characteriser with that rule planted and must see the comparison fail.

The static library ep_weave counts the supply alone, less leakage and less C V^2 of the load on a rising output, which is the sign-off's own definition. Its cells' inputs are gates, whose charge a power tool accounts as the driver's load.

The sign-off compares energy from the supplies only, which cannot describe a GDI cell, so the configuration puts energy under `[models] differs` with that reason, and signoff prints energy as not compared for every cell. The check of energy is the project's power tests, this one and those described under Second opinions.

## Flip-flops and latch

ep_tspc_dff and ep_tspc_dffe are `ff` groups clocked on the rising edge of CLK (ep_tspc_dffe with `next_state : "D | !E"`), and ep_tspc_latch is a `latch` group that passes D while CLK is low (`enable : "!CLK"`). Each run of a sequential cell is a short clock sequence in ngspice. CLK starts low, a rising edge at 1 ns stores the old value, CLK falls 4 ns later, the data inputs move 2 ns before the measured rising edge at 9 ns, and the run ends before CLK would fall again. Every phase lasts 4 ns, so the output settles inside it at every grid point. A slow data edge lengthens each phase to half its ramp plus 1.25 ns (11.25 ns at a D slew of 12 ns), so that the ramp never starts before the storing edge and always ends inside the run. One ngspice process, driven through a pipe, runs every simulation of a part of a cell at one corner, so the models load once. A run that judges a constraint takes time steps of up to 10 ps, and every other run takes steps of up to 5 ps. The delay that decides a constraint moved by under 0.3 ps between the two in runs of ep_tspc_dff and ep_tspc_latch at tt.

| cell | arc | timing_type | input states |
|---|---|---|---|
| ep_tspc_dff | CLK to Q, CLK to Q_N | rising_edge | D |
| ep_tspc_dffe | CLK to Q, CLK to Q_N | rising_edge | the slowest of the states that give each edge (Q rises with D = 1 and E = 1, or with E = 0) |
| ep_tspc_latch | CLK to Q_N | falling_edge, the edge that opens it | D |
| ep_tspc_latch | D to Q_N | combinational, negative_unate | CLK low |

Setup and hold tables have the three CLK slews 0.05, 0.2 and 0.8 ns as their first index. Their second index is the slew of the constrained pin, which is that of E (0.05, 0.2 and 0.8 ns) or of D (0.05, 0.1, 0.2, 1.5 and 12 ns). A point passes only when the output keeps its old value until the edge that it answers begins, settles within 10 % of the correct rail before the phase ends, and its delay is at most 10 % over the delay of a relaxed run, where 10 % is taken of the relaxed delay's magnitude. For a flip-flop that edge is the capturing CLK ramp and the delay runs from CLK, because at ff a slow CLK edge moves the output before the edge's middle. For the latch the edge is the data ramp and the delay runs from the middle of D. The latch's output follows a slow D across its switching point, which lies near 42 % of VDD, so at a D slew of 12 ns that delay is negative for a rising D (-70 ps at tt). Reading the captured value at 50 % would place the latch's setup inside the band in which its output stays at a mid level for the whole phase. The table states the passing end of each search.

| pin | checks |
|---|---|
| D | setup_rising and hold_rising, both edges |
| E of ep_tspc_dffe | setup_rising for both edges, hold_rising of a falling E, and hold_falling of a rising E |

Each point is a search to 2 ps between a passing and a failing value. The cold ends of a search are 2 ns on the passing side and 1 ns (setup) or 1.5 ns (hold) on the failing side, widened for a slow data edge to half its ramp plus 1 ns and half its ramp plus 0.25 or 0.5 ns, and a pulse width lies between 4 ns and minus the CLK ramp. The first point of each table starts from zero with a step of 48 ps. Every other point starts from the points of its table that are already solved, which is why each part runs its points in waves along the table's diagonals.

| start | guess | first step before rounding |
|---|---|---|
| inside the table | the point before it along the data slews, plus the step that the row before takes between the same slews | 3 ps, or an eighth of that step if more |
| on the table's edge, two points before it | their trend extended in the logarithm of the slew | 3 ps, or half the distance from the nearest point if more |
| on the table's edge, one point before it | its figure | 12 ps |

The first step is rounded up to 2 ps times a power of two (3 ps becomes 4 ps, 48 ps becomes 64 ps), so that halving a bracket ends on 2 ps. The search simulates the guess and then steps away from it to the side that its verdict points to. Each further step on the same side doubles, at most 8 times and never past a cold end.

A run that passes, or fails by its push-out alone, also gives a score, the natural logarithm of its push-out (its delay less the relaxed delay) over the 10 % limit: zero at the limit, negative where the run passes and positive where it fails. A run that fails by another rule (its output leaves the old rail early, never arrives, or has not settled when the phase ends), or whose push-out is under a thousandth of the limit, has no score, and a score whose sign disagrees with the run's verdict is set aside. Near the limit the push-out grows smoothly and steeply, so the score is close to a straight line there. For the setup of a rising D of ep_tspc_dff at tt at the least slews, a copy of char/sequential.tcl at commit 9fff461 that printed each trial's delay gave a push-out of 1.4 ps with D 144 ps before CLK, 7.4 ps at 72 ps and 18.2 ps at 51 ps, against a limit of 18.6 ps: a factor of e for each 23 ps over the last 21 ps. Once a search holds two scores, it aims where the line through the two nearest the limit crosses zero:

- before it holds a bracket, the next trial goes 0.9 ps past the aim, or one step as before where the aim lies further than that step would go;
- inside the bracket, the trial goes 0.9 ps past the aim on the side of its nearer end, or 1.9 ps from the nearer end where the aim lies within that of it, so that a trial on the expected side closes the bracket;
- a halving follows a trial that lands on the side it did not expect, and a second aimed trial that leaves more than half of the bracket that the last halving left, so the bracket halves at least every three trials;
- after 12 trials inside the bracket, and in a search with fewer than two scores, the search only halves.

The search stops when the bracket is 2 ps wide or less, after at most 24 trials inside it. A search that runs out of doublings or trials, or whose cold end gives the wrong verdict, stops with an error that names the point, rather than returning a bound. Every open search of a wave runs in one ngspice batch a step. The hold of a falling D of ep_tspc_dff shows almost no push-out at most of its points in that printed run: the output settles on time or never switches, so those searches halve.

The relaxed run is the point's own run at its cold passing end, and one run serves every point that measures the same delay. A flip-flop's delay runs from the CLK edge, so one relaxed run serves every setup and hold point of a part with the same CLK slew, the same stored and captured states and the same passing end, which is where the moving data edge is centred: 2 ns from CLK for data slews up to 0.2 ns, 2.25 ns for 1.5 ns and 11 ns for 12 ns. A 12 ns data edge ends only 1 ns from CLK and moves the delay, by 3.50 ps for the hold of a falling D of ep_tspc_dffe at tt and a CLK slew of 0.8 ns, where the 0.2 ns and 1.5 ns edges move it by under 0.01 ps (`tclsh tests/test_relaxed_rows.tcl`). Each pulse width keeps a relaxed run of its own, because a wide low pulse moves the data 6 ns before the edge, where the others move it 2 ns before, and that moves the delay by up to 13 ps (ep_tspc_dff at tt, CLK slew 0.8 ns). The latch's setup delay runs from the data edge, so its relaxed run follows the data slew, and its hold delay runs from a fast data edge long before CLK, so one run serves a whole table.

E disturbs ep_tspc_dffe only with D = 0. Its runs keep D = 0, with Q = 1 before a rising E and Q = 0 before a falling one. A rising E while CLK is high drops Q without a clock edge, so its hold is stated to the falling CLK edge. The pulse widths `min_pulse_width_high` and `min_pulse_width_low` of CLK are the widest of the three CLK slews and both stored values, by the same rule. The latch states only its low phase, because its high phase only holds.

CLK of each sequential cell also carries the user attributes `ep_max_clock_low` and `ep_max_clock_high`, in ns, the longest phases after which the cell still held both values in the runs of doc/dynamic_hold.md, and `ep_max_clock_low_stored_0_data_0` and its siblings, the longest phase for one stored value with the data (D, or D | !E in ep_tspc_dffe) at one level. In those runs the data either moves to the other value just after the edge that stores the value and stays there, or stays at the stored value. In the latch's open phase the data is the value that the latch passes, so that phase carries only `ep_max_clock_low_stored_0_data_0` and `ep_max_clock_low_stored_1_data_1`. Each figure is the least over the processes tt, ss, ff, sf and fs at 100 C and 3.6 V, the same in every corner's file, and `ep_max_clock_low` and `ep_max_clock_high` are the least of their phase. A value of 1e+07 ns is a lower bound, the longest phase tried. OpenSTA and Yosys read these attributes without warning and check nothing against them.

Pin CLK carries its own `internal_power` for edges that change no output, one group for each state of the data inputs (`when`). Its rise_power and fall_power tables give, at each of the five slews, the energy of CLK rising and of CLK falling in a cycle that stores the value the cell already holds. In some states a rising CLK returns charge to VDD through its coupling to the clocked PMOS devices, so that figure is negative, and the falling edge draws the charge back. In such a run the output must not cross the middle and must end within 10 % of its rail. ep_tspc_dffe holding a 0 lifts Q by about 0.35 V at tt on each rising edge, before stage 2 discharges Y, and that glitch belongs to the run.

The leakage of a sequential cell is taken in each state with CLK low and high. A stored state has no operating point of its own, so each state's operating point starts from the node voltages at the end of a run that stores it. Pin capacitance is the greatest charge over swing of any input edge in the runs at the least slew and load. Energy is that of the supply, less leakage and less C V^2 of every output load that rises, Q and Q_N alike.

signoff's logic check runs ep_tspc_dffe on a sequence of its own (`vectors` in signoff/ep_weave.toml), because its own walk would move E while CLK is high, which the cell forbids. The sequence reaches every state of Q, D and E, moves D in both CLK phases and moves E, both ways, only while CLK is low. With that sequence signoff does not simulate the cell's constraints, and it simulates the pulse widths of no cell. It still simulates the setup and hold items of ep_tspc_dff and ep_tspc_latch at one grid point of each table, with its own definition of a disturbed cell. The project's checks of the rest are in tests/test_seq_hand.tcl, described under Second opinions, beside the pass-rule and search tests in tests/test_seq.tcl.

Constraints and pulse widths are written rounded up, to 0.1 ps and 1 ps, because a smaller figure is the failing side of every check and a figure rounded to the nearest step could lie below the search's passing end.

## Verilog models

`char/verilog.tcl` reads the typical Liberty and writes `verilog/NAME.v` for every cell with an output. The function becomes an `assign` or, for the flip-flops and the latch, a clocked process. Each arc becomes a specify path whose rise and fall delays are the table entries at the middle of the index, as the first line of each file states. ep_gdi_mux2a carries its complementary pair in Liberty as the user attribute `ep_complement_of` on S_N, and its model drives Y to X whenever S and S_N are equal.

The sequential models take their setup, hold and pulse-width checks from the middle entry of each constraint table (0.2 ns slews of CLK and data), with a notifier that drives the stored value to X. A setup and hold of the same edges become one `$setuphold`, which accepts a negative limit. A lone check with a negative limit is written as 0. Icarus Verilog parses timing checks but does not run them, so each model repeats its checks in plain Verilog, which you enable with `iverilog -DEP_WEAVE_TIMING_CHECKS`. Two rules hold in every simulation. A stored value goes to X as soon as the CLK phase has lasted longer than the `ep_max_clock_*_stored_*_data_*` figure of that phase, that value and the level of the data (D, or D | !E in ep_tspc_dffe) at that moment. Data that moves to a level whose figure the phase has outlasted therefore drops the value at once. The models do not follow the value stored at the edge before: a 1 that ep_tspc_dffe stores after a 0 is held for less than its limit (doc/dynamic_hold.md), and the model keeps it up to the limit. Nor do they follow the data's earlier levels in the phase, so data that moves to the other level and back before that level's figure runs out is not counted. A model times a phase in steps of at most 10 ns, which the next CLK edge ends, so that a long simulation keeps no long waits in the simulator's queue. The model of ep_tspc_dffe also drives Q to X when E changes while CLK is high. The models have no reset and start with every stored value at X, which the loop of the stage or the chain never leaves, so a testbench deposits a value in IQ of each flip-flop and latch after time zero. With a negative hold the cell keeps the old value when D changes just before the edge, while the model takes the new one, because Icarus Verilog does not delay the data of `$setuphold`.

## Second opinions

tests/test_char_hand.tcl reads `lib/ep_weave_gdi__tt.lib` and compares figures with hand calculations. The device currents, thresholds, operating points and wiring capacitors that it uses were read once from ngspice with the decks in tests/cases/char_hand/, and are stated in the test.

| figure | hand calculation | hand | Liberty | tolerance |
|---|---|---|---|---|
| ep_gdi_and2 B to Y fall, 0.02 ns, 20 fF | the saturated NMOS, its gate at VDD, discharges Y (load, wiring, junctions and overlaps) from its DC level of 2.665 V to VDD/2 | 97.6 ps | 98.1 ps | 25 % |
| ep_gdi_and2 pin A | gate capacitance from the model's oxide thickness, overlaps, wiring and the Miller share of the gate-drain overlap in the state of the figure | 3.33 fF | 3.17 fF | 20 % |
| ep_gdi_and2 A to Y rise energy, 0.02 ns, 10 fF | charge delivered at VDD, which is C VDD dV of the load and of Y's capacitance to nodes at 0, and C VDD^2 of A's capacitance to nodes at 0 | 51.6 fJ | 55.8 fJ drawn | 25 % |
| the same arc | the study of GDI input energy (`make study-gdi-energy`), whose sources deliver 41.6 fJ on B and -6.3 fJ from VDD over 10 ns, with A's 6.87 fC counted at VDD | 57.9 fJ | 55.8 fJ drawn | 10 % |
| ep_gdi_and2 A to Y fall energy, 0.02 ns, 10 fF | charge delivered at VDD into the coupling to Y and A, into Y's p-type drain and, at most, into the depletion layer of the PMOS | 7.1 to 25.0 fJ | 10.2 fJ drawn | bounds |

The power test rebuilds the energy drawn from all sources for every arc of the three GDI cells at 0.02 ns and 10 fF, by adding the power tool's terms back to the Liberty energy. The library counts each input at the rail on which its driver ends the edge. The drawn energy is therefore VDD times the net charge delivered by VDD, by every input that ends the edge at VDD and, on a rise, by the input that charges Y. The hand model takes every capacitor of the cell (the load, the wiring of the extracted netlist, the gate overlaps and the diffusion junctions). It counts the charge that these sources put on their side of each capacitor that joins them to a node at 0. A rise therefore costs C VDD dV of the load and of Y's capacitance to nodes at 0, whichever input delivers it. It also costs C VDD^2 of a rising input's capacitance to nodes at 0. Y's p-type drain and its coupling to VDD or to an input at VDD cost nothing, because VDD or that input takes the charge back. A channel that fills under a gate at the other rail adds its inversion charge, and one that empties between an input at VDD and a node at 0 adds half of it. A rise must lie within 25 % of its hand figure. A falling input costs nothing, because its driver sinks the charge to ground. A fall therefore draws only what VDD and the inputs at VDD put into their coupling to Y and to the falling inputs, into Y's p-type drain and into a rising input's pin. The lower bound of a fall counts these alone, with Y's highest end level and the least junction capacitance. The upper bound takes Y's lowest end level and the greatest junction capacitance. It adds the inversion charge of every channel that passes charge between the two groups, and Cox VDD for each PMOS whose well supplies a depletion layer. Every arc's fall draws less than half of its rise, and every upper bound lies below the rise of its arc. The test also shows for each arc that the swapped edges fail. The run of the test in `make test` names each figure.

tests/test_seq_hand.tcl checks the constraints of ep_tspc_dffe and the CLK pulse widths of the sequential cells in decks of its own in tests/cases/seq_hand/, which build their sources without the characteriser's run builder. For each of the eight constraint tables of ep_tspc_dffe, the test takes the first entry, row by row, that lies at least 20 ps from zero and simulates that point three times, at a relaxed value of 2 ns, at the stated value and at a shortened value. The shortened value is the stated one less 30 % of its magnitude or three steps of the bisection's resolution, whichever is more, so a negative figure moves further from zero. A point holds when the stated run passes and the shortened run fails by the characteriser's pass rule, with the delay of the relaxed run as the bound. The pulse widths `min_pulse_width_high` and `min_pulse_width_low` of ep_tspc_dff and ep_tspc_dffe and `min_pulse_width_low` of ep_tspc_latch are run in the same way, with a relaxed width of 4 ns, at the three constraint slews and both stored values. Every stated run must pass and at least one shortened run must fail, and the test names the runs that fail. The latch states no high width, because it only holds while CLK is high. The runs of each cell share one ngspice process, and the test prints each point with its values, verdicts and delays.

tests/test_search_cold.tcl checks the constraint search against a cold bisection to 1 ps, in which each point starts from its cold ends and takes its own relaxed run. It takes three points of ep_tspc_dff at tt that the search reaches in different ways, and its run with the Liberty of commit b4a1b7c gave these figures.

| point | slews of CLK and D (ns) | Liberty (ps) | cold bisection (ps) |
|---|---|---|---|
| setup of a rising D, inside the table | 0.2, 0.1 | 43.5 | 43.0 |
| hold of a falling D, on the table's edge | 0.8, 1.5 | -222.2 | -222.7 |
| setup of a falling D, at the slowest D | 0.05, 12 | 834.7 | 834.1 |

The bound is 2 ps, the search's resolution, plus the 0.1 ps to which Liberty rounds up.

## Figures at 0.1 ns and 5 fF

The figures below are table entries of `lib/ep_weave_gdi__tt.lib` and `lib/ep_weave_gdi__ss.lib` at input transition 0.1 ns and load 5 fF. The figures are from `make liberty` at commit 8550947. Transitions are between 45 and 60 % of VDD. Energy is the library's definition above, so it is negative where the cell draws less than the power tool charges for the load and the switching inputs. The kit rows give the delays of the kit's thick-oxide library sky130_fd_sc_hvl at the same point (tt_025C_3v30 and ss_100C_3v00). That library is not installed on this machine, so its figures were not read from its files here.

At tt, 3.3 V, 25 C:

| cell | arc | delay rise / fall (ps) | transition rise / fall (ps) | energy rise / fall (fJ) | input pin capacitance (fF) |
|---|---|---|---|---|---|
| ep_gdi_and2 | A to Y | 295 / 433 | 177 / 334 | -9.7 / -34.2 | 3.17 |
| ep_gdi_and2 | B to Y | 51 / 92 | 228 / 46 | 0.5 / -28.2 | 3.93 |
| ep_gdi_mux2a | A0 to Y | 49 / 64 | 133 / 73 | 23.7 / -32.6 | 7.03 |
| ep_gdi_mux2a | A1 to Y | 49 / 64 | 133 / 73 | 20.6 / -30.1 | 6.88 |
| ep_gdi_mux2a | S to Y | 191 / 86 | 47 / 30 | 53.4 / -13.1 | 5.17 (S_N 4.69) |
| ep_gdi_mux2 | A0 to Y | 177 / 213 | 64 / 355 | 15.4 / -36.9 | 3.68 |
| ep_gdi_mux2 | A1 to Y | 51 / 92 | 228 / 46 | 0.2 / -26.5 | 3.90 |
| ep_gdi_mux2 | S to Y | 294 / 432 | 177 / 333 | 49.1 / -3.1 | 4.30 |
| sky130_fd_sc_hvl__and2_1 | A to X | 226 / 287 |  |  |  |
| sky130_fd_sc_hvl__mux2_1 | S to X | 252 / 549 |  |  |  |

At ss, 3.0 V, 100 C:

| cell | arc | delay rise / fall (ps) | transition rise / fall (ps) | energy rise / fall (fJ) | input pin capacitance (fF) |
|---|---|---|---|---|---|
| ep_gdi_and2 | A to Y | 334 / 542 | 410 / 522 | -5.9 / -27.2 | 2.96 |
| ep_gdi_and2 | B to Y | 96 / 140 | 457 / 45 | -0.4 / -24.0 | 4.11 |
| ep_gdi_mux2a | A0 to Y | 85 / 103 | 146 / 73 | 19.8 / -27.2 | 7.14 |
| ep_gdi_mux2a | A1 to Y | 84 / 103 | 146 / 73 | 17.2 / -25.1 | 6.99 |
| ep_gdi_mux2a | S to Y | 225 / 128 | 57 / 35 | 34.2 / -14.3 | 5.09 (S_N 4.60) |
| ep_gdi_mux2 | A0 to Y | 283 / 326 | 64 / 529 | 23.4 / -33.3 | 4.44 |
| ep_gdi_mux2 | A1 to Y | 96 / 141 | 458 / 45 | -0.7 / -22.5 | 4.08 |
| ep_gdi_mux2 | S to Y | 334 / 540 | 410 / 520 | 36.5 / -6.4 | 4.21 |
| sky130_fd_sc_hvl__and2_1 | A to X | 394 / 485 |  |  |  |
| sky130_fd_sc_hvl__mux2_1 | S to X | 447 / 1026 |  |  |  |

An input transition of 0.1 ns between 45 and 60 % is a ramp of 0.667 ns, four times slower than a 0.1 ns transition between 20 and 80 %, which is how the kit's sky130_fd_sc_hd Liberty on this machine states its index. That 0.1 ns transition is a ramp of 0.167 ns, a little slower than the 0.133 ns ramp of the GDI table's first entry, 0.02 ns. There, at 5 fF, ep_gdi_and2 A to Y takes 87 / 242 ps at tt and 130 / 360 ps at ss, and ep_gdi_mux2a S to Y 76 / 61 ps at tt and 95 / 75 ps at ss.

If the thick-oxide library states its index as sky130_fd_sc_hd does, its figures are at the 0.167 ns ramp. At the 0.133 ns ramp both GDI cells are faster than the kit's cells on both edges at tt and ss, by more than a ramp of 34 ps could account for, because each is a single stage of pass devices with no output stage. The fall of ep_gdi_and2 from A is its slower edge, because its PMOS pulls Y towards VSS only once A has fallen a threshold below Y. At the slower 0.667 ns ramp the rise of ep_gdi_and2 from A follows the input ramp and takes longer than the kit's 226 ps at tt. The outputs are not buffered, so the delays grow with the load on Y and depend on the driver of each diffusion input, which the tables model as an ideal ramp.

## Checks

| check | what it judges |
|---|---|
| signoff liberty | OpenSTA and Yosys read both files at tt and ss without warning, and pins, area, conditions and arcs agree with the other views |
| signoff arcs | delays and transitions at sampled grid points within 5 % or 2 ps of a fresh ngspice run, pin capacitance and leakage within a factor of 1.35 |
| signoff arcs, sequential cells | each setup and hold of ep_tspc_dff and ep_tspc_latch at one grid point: the cell works at the stated value and is disturbed when it is shortened |
| signoff logic | the generated models against the transistors at tt and ss, ep_tspc_dffe on its own vector sequence |
| signoff rebuilt | the committed Liberty and models equal the ones just built |
| tests/test_char.tcl | deck, measurement reading, worst side state, Liberty writer and reader, Verilog generator, slew thresholds, and the reach of the D tables past the converted GDI transitions at every corner |
| tests/test_char_hand.tcl | a delay and a pin capacitance of ep_gdi_and2 against hand calculations, and the power test of the GDI cells |
| tests/test_seq.tcl | the pass rule of a constraint, the constraint search on a stub simulator with a known edge, relaxed runs that are missing, garbled or failing, the merge of a cell's parts, waveform reading and the runs' sources |
| tests/test_search_cold.tcl | three points of ep_tspc_dff at tt, inside the table, on its edge and at a D slew of 12 ns, against a cold bisection to 1 ps in ngspice: within 2 ps, plus the 0.1 ps to which Liberty rounds up |
| tests/test_stage_sta.tcl | the stage in OpenSTA: no table lookup outside its index at tt and ss, and the setup of the second flip-flop against an ngspice sweep of the extracted stage at tt, within 15 % or 20 ps |
| tests/test_seq_hand.tcl | CLK to Q of ep_tspc_dff against a deck derived from the capture bench, the latch's setup against a sweep, one point of each constraint of ep_tspc_dffe and each CLK pulse width of the sequential cells at its stated and shortened value |
| tests/test_gdi_drivers.tcl | the energy of every GDI arc plus a power tool's terms against the cell driven by inverters, and the same comparison caught with the ideal sources' exchange planted in a copy |
| tests/test_seq_power.tcl | the energy of the three sequential cells against a second simulation and a hand sum of C V^2 |
| tests/test_verilog_seq.tcl | the sequential models in Icarus Verilog: capture, violations, the E rule and the dynamic hold of each stored value and data state |
| tests/test_model_hold.tcl | the shipped sequential models against doc/dynamic_hold.md: each stored value and data kept short of the least hold and lost past the longest |
| tests/test_stage_models.tcl | the 2/3 stage and a chain of two stages built from the models in Icarus Verilog, at 200, 10 and 1 MHz: the ratio of every output period after the first two |
| tests/test_hold.tcl, tests/test_hold_hand.tcl | the dynamic hold report and reader, and hand figures of the nodes that lose the state |

# ep-weave

ep-weave is a library of thick-oxide standard cells for the 3.3 V domain of SKY130, and the Tcl layout synthesiser that draws them. The cells build a dual-modulus 2/3 prescaler from gate-diffusion-input (GDI) and true single-phase clock (TSPC) circuits. Every device is a `sky130_fd_pr__nfet_g5v0d10v5` or `sky130_fd_pr__pfet_g5v0d10v5` with L of at least 0.5 um, and every layout is generated from a SPICE netlist.

You describe a cell as one subcircuit in `cells/NAME.spice`. The synthesiser folds wide devices, orders the fingers of each diffusion band with the fewest breaks, pairs the two bands so that gates of one signal share a poly column, routes the channel between the bands in li1 and met1, and paints the result in Magic. A net may change track at any of its terminal columns (a dogleg), and a gate beside a taller shared contact stands further off so that poly keeps its space to the diffusion step. The rule table `rules/slice.tcl` holds every dimension that the synthesiser and the site use.

## Set-up

You need the machine's Magic 8.3, Netgen, KLayout, ngspice, the sky130A kit under `$PDK_ROOT`, and the `signoff` command. The sign-off is `signoff run signoff/ep_weave.toml`, and only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

```
make -j$(nproc)       # synthesise every cell into mag/ and lef/, GDS into build/gds, extract, route the block, characterise
make test             # extracts every cell, then runs the tclsh test files, a job a core; the last line reads "N passed, N failed"
make -j$(nproc) liberty  # Liberty at tt and ss into lib/, a make job for each part of a cell (doc/liberty.md)
make models           # timed Verilog models from the typical Liberty
make dynamic-hold     # the longest CLK phases of the TSPC cells (doc/dynamic_hold.md)
make gdi-levels       # GDI output levels at five corners, into doc/gdi_levels.md
make -j$(nproc) bench-tspc  # schematic benches of the flip-flops at tt, ss, ff, sf and fs
make swing-check      # swing of ep_gdi_mux2 against (VDD - Vtn) - |Vtp|
make -j8 corners      # Liberty at ff, sf and fs into lib/corners, and the divider, mode-change,
                      # chain, swing, toggle-rate and power rows there, into doc/corners.md
make mc               # 500 mismatch samples of the stage at tt, into doc/mismatch.md
make block            # the routed block of the row cells in OpenROAD (doc/block.md)
make sta-stage        # OpenSTA on the stage at tt against an ngspice sweep of its setup (doc/liberty.md)
```

CI runs `.ci/run`, which installs the Debian packages it uses, runs `make test`, rebuilds every view into `build/` with `make -j$(nproc) OUT=build` (Liberty and models included), checks the extracted netlists against the digests in `doc/corners.md`, `doc/gdi_levels.md`, `doc/dynamic_hold.md` and `doc/mismatch.md` (and, for `doc/corners.md`, the corner Liberty and the characteriser's sources too), runs the flip-flop benches and then `signoff run signoff/ep_weave.toml`. It prints the time of each phase as the phase ends and a table of all phases at the end.

## Cells

| cell | function | devices | width (um) |
|---|---|---|---|
| ep_gdi_and2 | Y = A & B, reduced swing | 2 | 1.38 |
| ep_gdi_mux2a | Y = S ? A1 : A0, with S_N as the complement of S | 4 | 3.22 |
| ep_gdi_mux2 | Y = S ? A1 : A0, reduced swing | 2 | 2.30 |
| ep_tspc_dff | Q = D on rising CLK, static Q and Q_N | 13 | 7.82 |
| ep_tspc_dffe | Q = D \| !E on rising CLK, static Q and Q_N | 14 (15 fingers) | 9.66 |
| ep_tspc_latch | Q_N = !D while CLK is low, held while CLK is high | 8 | 5.52 |
| ep_fill_1, ep_fill_2, ep_fill_4 | fill of 1, 2 and 4 sites: taps, nwell, thick-oxide marker and implants | 0 | 0.46, 0.92, 1.84 |
| ep_div23_gdi | the 2/3 stage, a slice of six cells (`doc/stage.md`) | 49 | 33.12 |
| ep_div23x2 | two stages abutted, FOUT = CLK / ((3 - MC0) x (3 - MC1)) (`doc/stage.md`) | 98 | 66.24 |

Every row cell is 6.80 um tall on the 0.46 um site `ep_slice` (`lef/ep_slice.lef`). The widths are those of the committed layouts in `mag/`.

Every cell has Liberty at tt and ss in `lib/`, characterised on its extracted netlist (`doc/liberty.md`). The GDI cells are in `ep_weave_gdi`, whose slew thresholds of 45 and 60 % of VDD lie inside their reduced swing, and the flip-flops, the latch and the fill cells in `ep_weave`, with setup, hold and pulse widths. The models in `verilog/` are generated from the typical Liberty with specify delays and timing checks. signoff's logic check compares every model with the extracted transistors at tt and ss.

The flip-flops are true single-phase clock (TSPC) circuits with a dynamic core, so a clock phase must not last longer than the core holds its node. Liberty states that limit for each phase, stored value and level of the data, the least over five processes at 100 C (`doc/dynamic_hold.md`), and the models apply it; for ep_tspc_dffe with CLK high it is 41.7 ns. The limits were measured on a value that the cell also stored at the edge before. A 1 stored after a 0 is held for less, and at sf, 100 C and 3.6 V ep_tspc_dffe loses it before 41.7 ns of CLK high. ep_tspc_dffe has a footer with gate E under its first two stages. With E = 0 the first CLK high sets Q to 1 and then nothing switches, so the cell sets rather than holds. E may change only while CLK is low, and the Verilog model gives X when E changes while CLK is high. The first stage of both flip-flops is skewed so that it resolves the reduced levels of a GDI AND.

The stage's toggle rate in each mode, its power and power-delay product at 200 MHz, and their spread under mismatch are in `doc/performance.md`.

ep_gdi_mux2a swings over the full supply (99.999 % of VDD at tt) and ep_gdi_mux2 over 28.7 % of it, in the signoff bench `swing` described in `doc/gdi_swing.md`. The flip-flops' circuits and bench figures are in `doc/flip_flops.md`.

Liberty at ff, sf and fs is in `lib/corners/`, written by `make corners` and not rebuilt by CI. `doc/corners.md` records the digest of each of those files, of every netlist they were characterised on and of the characteriser's sources, and CI fails when any of them has changed since, so a change to a cell or to `char/` needs a new `make corners`.

The static cells and the conventional stage are listed in `signoff/pending` until they are built.

## Using the synthesiser

Start Magic in batch mode with the kit's rc file from the project root, then load the package.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
% lappend auto_path synth
% package require ep
% ep::synth cells/ep_gdi_and2.spice -out mag/ep_gdi_and2.mag
% ep::views ep_gdi_and2
```

| command | does |
|---|---|
| `ep::synth NETLIST ?-out MAG? ?-pitch P? ?-fold auto\|N?` | writes the .mag; a failed run leaves an existing .mag untouched; a port that no device uses gets a landing of its own |
| `ep::views NAME ?-out ROOT? ?-extract 0\|1?` | writes build/gds/NAME.gds and ROOT/lef/NAME.lef, then runs `signoff extract` |
| `ep::slice NETLIST ?-out MAG?` | places the cells of a stage netlist in one row, drops met2 from each pin's landing to met3 rows, covers the rails with met2 straps, and writes a block .mag; the cells come from the folder of the output |
| `ep::slice NETLIST -stages N -out MAG` | abuts N slices of the stage NETLIST, whose .mag must be in the folder of the output, into a chain named after MAG; it labels CLK, MC0 and MC0_N to MC(N-1) and MC(N-1)_N, FOUT, VDD and VSS, and refuses a stage whose met2 or met3 would come nearer the next stage's than the spacing rules allow, except where FOUT meets CLK and on the supply straps |

A netlist may state pin directions in a `*.PININFO` comment (`A:I Y:O VDD:P VSS:G`), which become the LEF pin classes. A cell without devices, such as a fill cell, states its width in sites with a `*.SITES N` comment and is drawn as the frame alone. The synthesiser refuses any device other than the two thick-oxide transistors, any L under 0.5 um or W under 0.42 um, and files with no or several subcircuits, naming the file and line.

Everything but painting runs in plain tclsh, so `ep::plan NETLIST` returns the whole placement and routing without Magic. The break count of each band is written to `build/synth/NAME.json`, and `tools/enumerate.tcl` counts the least breaks of every band of at most 8 fingers by trying every order, as a second opinion that `make test` compares.

`make bench-synth` prints the seconds that synthesis and views take for each cell, and the planning time against device count for every cell and every case in `tests/cases/synth/case_*.spice`. `make cases` draws the cases that the synthesiser can draw, and CI judges them with `signoff/synth_cases.toml`.

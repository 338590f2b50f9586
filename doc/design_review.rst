Design review
=============

ep-weave is a library of thick-oxide standard cells for the 3.3 V domain of
SKY130, drawn from SPICE netlists by a Tcl layout synthesiser, and a GDI/TSPC
dual-modulus 2/3 prescaler built from those cells. This table records each
failing case found by reading the plan, with its severity, the fix now in the
plan or the design, and the test or run that covers it. The design review of
the plan and the second reading of the plan each have a table below. When you
build a part, replace its pending key in the last column with the test or
sign-off item that now judges it, and change the fix if the design moved.
A key stays in the open-items list (signoff/pending) until that happens.

Severity is high when the circuit, or a part that the plan needs, can fail in
use. It is medium when a check, a figure or a build step is wrong while the
circuit still works.

The synthesiser, the rule table (rules/slice.tcl), the GDI cells, the
flip-flops, the retiming latch, the fill cells, the 2/3 stage ep_div23_gdi,
the two-stage chain ep_div23x2 and the routed block of the row cells are
built, and each row below names the test or sign-off item that judges it.
Every row cell has Liberty at tt and ss from the characteriser in char/,
and at ff, sf and fs from ``make corners``, and the Verilog models are
generated from the typical Liberty with delays. The planted faults
run in a copy of the work tree. ``reversed_euler_step`` turns round one
shared-diffusion step of the synthesiser's order and must fail lvs.
``dropped_finger`` leaves out the last finger of each folded device, so the
3.0 um footer of ep_tspc_dffe is drawn 1.5 um wide, and must fail lvs.
``swapped_g_and_n`` swaps S and A1 of ep_gdi_mux2a and must fail logic.
``aux_gates_on_mc`` drives the auxiliary pair of ep_gdi_mux2a from S and
must miss the mux swing row. The static cells, the conventional stage and
the datasheets are not built yet, and each row names the pending key that
stands for them.

Findings of the design review of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix in the plan or design
     - Covered by
   * - Finding 1
     - A footer can only remove pull-downs, so with E = 0 and CLK running
       ep_tspc_dffe cannot hold a stored Q that differs from the idle level.
       Footing stage 1 alone still captures D = 0, footing the precharged
       stage forces the output stage each clock, and footing all three
       stages leaves QB floating through a long divide-by-2 at 100 C. The
       logic and arcs checks fail against a hold function.
     - High
     - MT foots stages 1 and 2. With E = 0 the flip-flop is set once and
       then nothing switches. Liberty (next_state ``D | !E``), the Verilog model
       and the tclsh state model state the function that the cell has.
       Because (1, Q2) lies on the divide-by-3 cycle, the stage needs no
       settling after MC falls.
     - ep_tspc_dffe is drawn with XMT under stages 1 and 2, and its netlist,
       README entry and Verilog model state next_state ``D | !E``. Its
       logic item passes at tt and ss against that model. The idle bench
       (``tclsh benches/run_bench.tcl benches/tspc_idle.sp CORNER``) shows
       Q set after the first CLK high and the internal nodes still after it.
       Test ``divider_switch_to_3`` in tests/test_divider.tcl runs the
       stage's state machine on the stated functions, and
       ``divider_planted_hold_switch`` shows that a flip-flop that holds is
       caught. Liberty and arcs wait for ``plan:view:liberty``, and the
       switch on the transistors for ``ep_weave:spec:mode_change``.
   * - Finding 2
     - In ep_div23_gdi with MC = 0, the AND passes VSS through a PMOS whose
       body sits at VDD, and the mux hands that level to DFF2 unchanged. The
       schematic run in the plan's Circuits section puts the AND's low and
       high levels near 40 % and 65 % of VDD, so both D devices of DFF2
       conduct, and skewed corners move its trip point by about 0.1 V.
     - High
     - DFF2's first stage is skewed (a stronger PMOS pull-up) to resolve the
       window at each corner. If the divider fails at any corner or in any
       mismatch sample, the stage takes ep_gdi_and2a (the AND with the mux's
       auxiliary pair gated by Q1_N) and this table records the change.
       ep_gdi_and2 keeps its stated levels as a library cell. No dynamic TSPC
       node drives a GDI diffusion input.
     - Stage 1 of ep_tspc_dff has a 2.0 um PMOS pair and a 0.42 um NMOS.
       ``make bench-tspc`` (benches/tspc_levels.sp, schematic level) puts
       its trip point at 1.695, 1.586, 1.836, 1.557 and 1.833 V at tt, ss,
       ff, sf and fs, and the flip-flop captures the stated levels and those of
       a real ep_gdi_and2 in every cycle. The least margins are 0.137 V
       (sf, low level) and 0.207 V (fs, high level), so ep_gdi_and2a stays
       the fallback. The figures are in doc/flip_flops.md. On the extracted
       stage ``ep_weave:spec:divide_by_3`` passes at tt and ss,
       ``ep_weave:spec:divide_by_3_mismatch`` in all 20 samples, and the
       row at ff, sf and fs in doc/corners.md, so the stage keeps
       ep_gdi_and2.
   * - Finding 3
     - ep_div23_gdi joins FOUT to four pins at heights that four separate
       synthesiser runs chose. Horizontal met2 rows at the 0.46 um pitch meet
       the 0.34 um met1 grid only every 7.82 um, a via1 needs a met1 landing,
       and with met2 running only horizontally no layer joins pins at
       different heights.
     - High
     - Each port of a cell has a met1 landing for via1 on a pin column
       (x = 0.23 + k * 0.46 um), and no two ports share a column, which gives
       each port a met2 drop of its own. The landing lies flat, 0.32 um wide
       by 0.26 um tall, because that keeps 0.14 um of met1 space to a track
       0.40 um away and a standing landing does not. Slices route like the
       technology LEF, with met2 drops on the pin columns, met3 rows at
       0.68 um pitch and met2 straps over the rails.
     - Tests ``synth_landings_ep_gdi_and2``, ``synth_landings_ep_gdi_mux2``
       and ``synth_landings_ep_gdi_mux2a`` in tests/test_synth.tcl, and the drc
       items of the cells. ``ep::slice`` draws ep_div23_gdi this way, and
       its drc, lvs (49 devices), lef and original items pass. Tests in
       tests/test_slice.tcl cover the refusals, the rows and the edge
       labels. ``ep::slice -stages 2`` abuts two stages into ep_div23x2,
       whose drc item judges the joint between them, and whose lvs item
       (98 devices) shows that FOUT of the first stage reaches CLK of the
       second and that the mode inputs of the two stages stay apart. Tests
       ``chain_met3_space``, ``chain_met3_short``, ``chain_met2_touch`` and
       ``chain_fout_short`` in tests/test_slice.tcl refuse a stage whose
       metal would meet the next stage's anywhere else.
   * - Finding 4
     - The generators wrote into their committed folders, so CI's ``make``
       overwrote the committed views before ``signoff run``. A stale
       committed LEF was rebuilt in place and never caught.
     - Medium
     - Each generator takes an output root (``OUT``). CI builds only into
       build/, signoff judges build/, and each ``[[rebuilt]]`` entry
       compares a committed glob with its copy in build/.
     - Two ``[[rebuilt]]`` entries of the sign-off configuration compare
       mag/\*.mag with build/mag and lef/\*.lef with build/lef after CI's
       ``make OUT=build``. Entries for Liberty and Verilog join when those
       views exist (``plan:view:liberty``, ``plan:view:verilog``).
   * - Finding 5
     - ep_gdi_mux2 passes a 0 through its PMOS and a 1 through its NMOS. The
       second-opinion formula VDD - Vtn described only the high level and
       gave 2.2 to 2.4 V, where the two-sided swing at tt is 0.8 to 1.3 V. A
       comparison tight enough to catch a factor of 2 would then fail a
       correct cell.
     - Medium
     - swing.plain_pct is compared with (VDD - Vtn) - \|Vtp\|, both
       thresholds with body effect at their settled levels, on a testbench
       that switches S with A0 low and A1 high.
     - tests/test_swing.tcl (``swing_second_opinion_tt`` and
       ``swing_second_opinion_ss``) compares swing.plain_pct of the signoff
       bench benches/swing.sp with the estimate of
       benches/swing_estimate.sp: 28.71 % against 25.29 % at tt and
       25.59 % against 22.66 % at ss, within the 25 % that the check
       allows. The rows and figures are in doc/gdi_swing.md.
   * - Finding 6
     - A tap strip pulled back 0.17 um at each end leaves 0.12 um in a
       one-site cell, under the MV tap width and area and with no room for a
       contact. Without ep_fill_1, a one-site gap in a row breaks the
       thick-oxide nwell and hvi spacing rules.
     - High
     - The rule table's ptap and ntap strips run the full cell width.
       Abutted strips merge, and a one-site fill cell keeps a legal tap.
     - ep_fill_1, ep_fill_2 and ep_fill_4 are drawn from netlists of no
       devices (``*.SITES`` gives their width) and pass drc, lvs, lef and
       the abutment check beside every row cell in every flip. ``make
       block`` fills the rows of the routed block with them, and signoff's
       routed check passes (doc/block.md).
   * - Finding 7
     - W = 1.505 um in the 1.50 um n band is 301 grid steps. No split into
       two or three equal on-grid fingers exists, and the smallest equal
       split gives 0.215 um fingers, below the smallest model bin. W = 2.005
       um has no equal split at all.
     - Medium
     - A device is folded into N = ceil(W / band) fingers of W / N rounded to
       the 0.005 um grid. The fold is accepted when the total lies within
       0.5 % of W, and a finger under 0.42 um is refused.
     - Tests ``synth_fold_1p500``, ``synth_fold_1p505``, ``synth_fold_2p005``
       and ``synth_fold_3p010`` in tests/test_synth.tcl. ``synth_fold_0p835_two``
       forces a 0.835 um device into two fingers of 0.4175 um and expects a
       refusal. ``synth_fold_tolerance`` expects a refusal for a split more
       than 0.5 % off. The planted fault ``dropped_finger`` draws the
       folded footer of ep_tspc_dffe with one finger and is caught by lvs.
   * - Finding 8
     - ``make`` built the datasheets from a values file before
       ``signoff run``, the only step that writes it. A clean checkout
       failed, a committed values file went stale, and a designer's
       schematic simulation rewrote it.
     - Medium
     - Datasheets are generated after ``signoff run`` from its report.json.
       CI regenerates them and fails when the committed ones differ or when
       a corner is missing.
     - Not built. ``plan:view:datasheets``.
   * - Reset cost of characterisation (checked, not a fault)
     - Loading the kit's combined models for each point of a table could
       break the CI budget.
     - None
     - No fix needed. The plan's Budgets section gives 6 to 9 s to load the
       models in one ngspice process and about 0.1 s for each further point
       with ``alterparam``, ``reset`` and ``run``. A cell's tables at one
       corner therefore run in one process in about 25 s.
     - Not built. The characteriser is ``plan:view:liberty``.
   * - Rule-table geometry (checked, not a fault)
     - The rule table's starting values might not pass the kit's decks.
     - None
     - No fault. In the design review of the plan, a thick-oxide probe
       inverter painted to the table passed the kit's KLayout deck, Magic's
       full rules, LVS and the original check once the nwell reached 0.34 um
       past each side edge, which the full-width ntap strip and a p band
       reaching the edge need (diff/tap.17 and diff/tap.19). The table's
       ``nwell_side`` holds that value.
     - The drc, lvs and original items of the three cells pass in the
       signoff run of the first three cells.
   * - Abutment (checked, not a fault)
     - Cells side by side, mirrored, or in a flipped row that shares the VDD
       rail might break rules where they touch.
     - None
     - No fault. In the design review's probe, three inverters side by side
       (one mirrored) under a flipped row passed both decks where cells
       touch, and the hvi marker and implants that Magic grows merged across
       the joints. A 0.92 um gap in the flipped row failed nwell.2a, nwell.8
       and hvi.5, which is finding 6.
     - The abutment check passes for each pair of the three cells in every
       flip, the fill cells among them. A gap in a row takes ep_fill_1,
       ep_fill_2 or ep_fill_4.

Cases of the second reading of the plan
---------------------------------------

The fix column holds the rule that each part keeps. The covered-by column
names the part that is built now, or the open item that stands for the rest.

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix in the plan or design
     - Covered by
   * - Case 1, E is not edge-triggered in ep_tspc_dffe
     - With MC = 1 (E = 0) and CLK low, stage 1 charges X high and stage 2
       precharges Y. CLK rises and FOUT goes to 1. A counter clocked by FOUT
       then drops MC while CLK is still high, so E rises and MT discharges X
       and Y together. If Y wins, Q1 falls without a clock edge and that
       output period lasts three clocks where the stated function gives two.
       The ratio rows read the steady ratio and still pass. As a library cell
       with D = 0, E rising just after the rising CLK edge drops Q to 0 while
       Liberty and Verilog keep it at 1.
     - High
     - E may rise only while CLK is low. The cell has a setup time to the
       rising CLK edge and a hold time until the falling CLK edge. Liberty,
       the Verilog model and the stage's MC timing state the rule, and a test
       checks it.
     - Liberty states setup_rising of E for both edges, hold_rising of a
       falling E and hold_falling of a rising E (finding 24), and the model
       of ep_tspc_dffe gives X when E changes while CLK is high. doc/stage.md
       states the setup of MC, which is the latch's setup of D. The
       datasheet is ``plan:view:datasheets``.
   * - Case 2, no run of the divider at ff, sf or fs
     - DFF2 must resolve the AND's levels. At sf the levels rise while the
       weaker PMOS and stronger NMOS lower DFF2's trip point, and at fs both
       move the other way. In the plan, ``make corners`` only characterises
       cells and the locked limits run the divider at tt and ss, and ff is
       not named for the bench. A stage that reads the AND's low level as
       high at sf would pass sign-off, and the change to ep_gdi_and2a would
       never be triggered.
     - High
     - ``make corners`` also runs the divider, mode-change and chain benches
       at ff, sf and fs with the same bounds. The stage is accepted, and each
       release is made, only after that run passes.
     - ``make corners`` (tools/corners.tcl) runs the divider, mode-change,
       chain and swing rows at ff, sf and fs on the extracted netlists and
       writes doc/corners.md, where every row is met.
   * - Case 3, the flip-flops lose their state when CLK stops
     - CLK is stopped low to save power. Y is precharged high, so stage 3's
       PMOS is off, its clocked NMOS is off too, and the node that feeds the
       output inverters floats. Leakage moves it, fastest at 100 C, until Q
       changes or the inverter sits at mid-level and draws current. The cell
       table calls Q and Q_N static, the Verilog model holds Q indefinitely,
       and only a minimum pulse width is characterised. The same limit sets
       the lowest input frequency of a chain. Each row runs with a moving
       clock and passes.
     - High
     - For ep_tspc_dff and ep_tspc_dffe, measure the longest safe CLK low
       time and CLK high time at the hottest corner, for both stored values.
       The datasheet and Liberty state them, and the Verilog output goes to X
       when a clock phase lasts longer.
     - doc/dynamic_hold.md (``make dynamic-hold``) gives the longest CLK
       low and high phase of both flip-flops and the latch at 100 C and
       3.6 V at five processes, with D moved and with D kept. Liberty
       states the least of each as ``ep_max_clock_low`` and
       ``ep_max_clock_high`` of CLK and the limit of each stored value and
       data level, and the models give X beyond the limit of the stored
       value with the data where it is. With CLK low a stored 0 is lost on
       QI, first at sf after 18.4 us (ep_tspc_dff). The datasheet is
       ``plan:view:datasheets``.
   * - Case 4, the power method misses the energy that GDI cells draw
       through their inputs
     - In ep_gdi_and2 with B = 1, 10 fF on Y and A rising, the charge for Y
       comes through B from its driver, while the cell has no channel to VDD
       and its own supply current is about zero. Subtracting the load's
       CV^2 gives a negative internal energy, which cancels the CV^2 that the
       power tool adds for the output net. B does not switch, so its driver
       is charged nothing. The block's power report misses that energy
       (about 27 fJ from the 3.3 V supply by the second reading's
       estimate), which flatters GDI against static CMOS.
     - Medium
     - For GDI cells the characteriser counts VDD and each input's charge at
       the rail on which its driver ends the edge, and subtracts only
       leakage and what the power tool itself adds for the load and the
       switching input pins.
     - doc/liberty.md, Energy. tests/test_gdi_drivers.tcl compares one point
       of each GDI arc, driven by inverters, with the Liberty energy plus
       the power tool's terms, and tests/test_char_hand.tcl compares each
       GDI arc at one grid point with a hand sum of the charge delivered at
       VDD and the A arc of ep_gdi_and2 with this study. ``make
       study-gdi-energy`` simulates the extracted ep_gdi_and2 at tt in this
       set-up. Y rises from 0.87 V to 2.24 V, the source on B delivers
       41.6 fJ, the cell's VDD supply delivers -6.3 fJ and the source on A
       delivers 6.87 fC into the gate, 22.7 fJ at VDD from a real driver.
       The routed block's power from OpenSTA is not compared with these
       figures yet.

Review after the first cells: netlists that the project did not write
-----------------------------------------------------------------------

The project's own netlists of each class are in tests/cases/synth
(case_*.spice). tests/test_cases.tcl plans every one and requires it to end
drawn or refused with a message that names its file and a net. ``make
cases`` draws the five that are drawn, and CI judges them with
``signoff run signoff/synth_cases.toml --only drc,lvs,lef,original,abutment``.

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix in the plan or design
     - Covered by
   * - Finding 13, valid netlists crash the planner
     - Netlists with internal nets between stacks end in the Tcl error
       'key "l" not known in dictionary'.
     - High
     - The flip-flops ended in the same error. A diffusion break took two
       columns, so the contacts after it landed on gate columns and the
       painter read a gate length from a contact. A break now takes one
       gate column. The review's own netlists are not on hand, so whether
       this was their only cause is not known.
     - Test ``synth_break_parity`` in tests/test_synth.tcl. Both flip-flops
       have two breaks in each band and pass drc and lvs. Of the project's
       cases of these classes, case_xor2, case_ebuf and case_aoi_n are
       drawn and pass the drawn checks, and case_xnor2 is refused, naming
       net A_N, which is the listed miss ``synth_case_xnor2_drawn``.
   * - Finding 14, planning does not end on 18 and 24 devices
     - A latch and a flip-flop of 18 and 24 devices did not finish in 120 s.
     - High
     - Every pair of rows is scored by its aligned gates at each shift that
       gives one width, and only the best are placed and routed, each
       within a step count. Widths are tried from the least upward, four at
       most. The 13 and 14 device flip-flops plan in 0.4 and 0.8 s in
       ``make bench-synth``.
     - Tests ``synth_route_limit_short``, ``synth_trail_limit``,
       ``synth_slack_limit``, ``synth_row_limit`` and ``synth_flop_tried``.
       case_latch18 and case_dff24 end in 4.5 and 3.4 s in ``make
       bench-synth``, refused with a named net (listed misses
       ``synth_case_latch18_drawn`` and ``synth_case_dff24_drawn``).
   * - Finding 15, unequal widths break poly.4
     - Poly that leaves a narrow finger runs beside the taller diffusion of
       a shared contact.
     - High
     - A gate beside a taller shared contact stands 0.075 um further from
       it (``poly_diff_space`` in the rule table).
     - Tests ``synth_step_narrow_right``, ``synth_step_narrow_left`` and
       ``synth_step_equal``. Both flip-flops mix 0.42, 1.0, 1.5 and 2.0 um
       fingers and pass drc alone and in the abutment array, and so does
       case_widths3, whose n band joins fingers of 0.63, 0.975 and 1.5 um.
   * - Finding 16, one multiplexer could not be routed
     - A net that must pass under another in one column and over it in
       another cannot be routed on one track.
     - Medium
     - Each net is split into segments between its terminal columns, and
       each segment takes its own track, so a net can change track at any
       of its terminal columns. A net that must cross another between two
       of its own terminals still has no dogleg, and the router refuses
       such a placement, naming the net.
     - Tests ``synth_route_dogleg`` and ``synth_route_cycle``. ep_gdi_mux2a
       needs the second kind, so the listed miss ``synth_width_mux2a``
       stays. The 12-device multiplexer case_mux12 is drawn and passes
       the drawn checks.

Review of the plan's changes after the first cells
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix in the plan or design
     - Covered by
   * - Finding 17, the MC source violates a stated window
     - A counter clocked by FOUT changes MC a short time after a rising CLK
       edge, so MC_N (DFF1's E) rises while CLK is high on nearly every
       switch from MC = 1 to MC = 0.
     - High
     - The stage retimes both mode inputs with two ep_tspc_latch cells,
       each transparent while CLK is low, so E and the multiplexer's select
       change only while CLK is low. The latch is a core cell with its
       netlist, layout, LEF, Verilog model and a bench
       (benches/tspc_latch.sp) at tt, ss, sf and fs. doc/stage.md states
       the setup of MC to rising CLK that is left.
     - ``ep_weave:spec:mode_change`` on the extracted stage, at 10 and
       200 MHz with MC from a register clocked by FOUT at four fixed
       phases, at tt and ss and in doc/corners.md at ff, sf and fs. The
       period in which MC falls must last 2 clocks. A run of the same
       bench without the latches, made while the bench was written, also
       passed, so this bench does not show that the latches are needed.
   * - Finding 18, the dynamic hold at the least leaky corner
     - ss at 100 C states the longest hold of the hot corners.
     - High
     - Measure at 100 C for every process at the highest VDD and state
       the least.
     - doc/dynamic_hold.md, from ``make dynamic-hold`` on the extracted
       netlists at tt, ss, ff, sf and fs, 100 C and 3.6 V. sf gives the
       least limit of every cell and phase, for example 22.8 us against
       297 us at ss for ep_tspc_dff with CLK high. CI recomputes the
       report's netlist digests.
   * - Finding 19, GDI energy against signoff's comparison
     - Energy drawn through GDI inputs fails the arcs comparison.
     - Medium
     - Superseded by finding 22, one configuration with energy under
       ``[models] differs``.
     - See finding 22.
   * - Finding 20, checks of later steps in step 3
     - ``make corners`` characterised cells that step 3 does not have.
     - Medium
     - ``make corners`` ran the benches first. Its characterisation target
       (``make corners-liberty``) came with the sequential Liberty, and the
       chain row with the chain.
     - tools/corners.tcl and the ``corners`` target of the Makefile, which
       characterise ff, sf and fs and then run the divider, mode-change,
       chain and swing rows there.
   * - Finding 21, a corner pass not tied to its layout
     - A redraw moves the AND's levels while the committed corners report
       still shows the old pass.
     - Medium
     - doc/corners.md records the sha256 of each extracted netlist that
       ``make corners`` ran on, and CI runs ``tclsh tools/corners.tcl
       check`` after its own extraction, which fails on any difference.
     - Tests ``corners_match``, ``corners_stale``, ``corners_garbled``,
       ``corners_no_digests``, ``corners_missing_netlist`` and
       ``corners_report_stale`` in tests/test_corners.tcl.

Review of the characterisation plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix in the plan or design
     - Covered by
   * - Finding 22, the GDI cells in a configuration of their own
     - The swing rows, the swapped G and N fault and the stage need the GDI
       cells in signoff/ep_weave.toml, where every listed cell is judged
       against each corner's Liberty. A second configuration would repeat
       every locked row, and with only the static Liberty named the GDI
       cells have none.
     - High
     - One configuration. Each corner names two Liberty files, ep_weave
       (thresholds 20 and 80 %) and ep_weave_gdi (45 and 60 %, inside every
       GDI output's levels at all five corners). Energy is under
       ``[models] differs`` with the reason that GDI cells draw their
       output charge through their inputs, and the project's power test
       checks it.
     - The liberty, arcs and logic items of ep_gdi_and2, ep_gdi_mux2a and
       ep_gdi_mux2 at tt and ss in the CI sign-off run. The power test
       ``char_hand_energy_*`` in tests/test_char_hand.tcl, the threshold
       test ``char_levels_derive`` in tests/test_char.tcl, and
       doc/gdi_levels.md, whose netlist digests CI checks.
   * - Finding 23, a constraint read at 50 % inside the latch's band
     - Setup and hold bisected on the value read at 50 % converge on the one
       point where Q_N crosses VDD/2, so the latch states a window of about
       zero and a run at the stated setup sees a mid level.
     - High
     - A point passes only when the output keeps its old value until the
       edge, settles within 10 % of the correct rail before the phase ends,
       and its delay is at most 10 % over the delay at a relaxed point. The
       stage's setup of MC is the latch's setup by the same rule.
     - ``char::judge`` in char/wave.tcl and the tests
       ``seq_judge_stalls_at_middle``, ``seq_judge_push_out_over`` and
       ``seq_judge_push_out_inside`` in tests/test_seq.tcl. The latch's
       setup at tt with 0.05 ns slews, 248 and 155 ps, against a sweep of
       the extracted latch in 5 ps steps (``seq_hand_latch_*`` in
       tests/test_seq_hand.tcl), which finds the mid-level band 35 to 45 ps
       wide for a rising D. signoff's setup and hold items of the latch at
       tt and ss.
   * - Finding 24, the E window from the captured value
     - With D = 0 and Q = 1, E rising anywhere in CLK high drops Q, but the
       next edge captures D | !E = 0 anyway, so every bisection point
       passes.
     - High
     - E is characterised with D = 0, and a point passes only when Q keeps
       its old value until the rising edge and then takes D | !E within the
       delay bound.
     - ``seq_judge_drop_before_edge`` and ``seq_judge_drop_between_samples``
       in tests/test_seq.tcl. Liberty's setup_rising, hold_rising and
       hold_falling of E (at tt with 0.2 ns slews, E may rise up to 131 ps
       before CLK falls, in lib/ep_weave__tt.lib of commit d69d2b3). signoff simulates the setup and hold_rising of E
       but not hold_falling, and its logic walk moves E while CLK is high,
       which stands in signoff/pending as a tool row.
   * - Finding 25, corner Liberty against the rebuilt check and the digests
     - ``make corners`` would write the ff, sf and fs Liberty into lib/,
       which CI never characterises. The ``[[rebuilt]]`` glob over
       lib/\*.lib would then find committed files with no built copy, and
       nothing would tie those files to the netlists and the characteriser
       that wrote them.
     - Medium
     - The ff, sf and fs Liberty lives in lib/corners/, outside the glob.
       doc/corners.md records the sha256 of each corner Liberty file, of
       every extracted netlist that the characterisation and the benches
       ran on, of every file of char/ and of the corner, limit and dynamic
       hold files that the characteriser reads. CI's ``tclsh
       tools/corners.tcl check`` recomputes all of them and fails on any
       difference, on a file of char/ that the report does not list, and
       on a report without one of the three sections.
     - Tests ``corners_report``, ``corners_source_changed``,
       ``corners_source_unlisted``, ``corners_liberty_changed``,
       ``corners_liberty_elsewhere`` and ``corners_no_liberty`` in
       tests/test_corners.tcl, and the corners step of .ci/run. The
       rebuilt item of lib/\*.lib compares the tt and ss files alone.
   * - Finding 26, the dynamic hold with D held
     - With D held, the first node lost is Y or QI, so the stated CLK-high
       limit would be too long.
     - Medium
     - Each limit is measured with D moved to the other value 0.3 ns
       after the rising edge and with D kept, and compared with a hand
       figure.
     - doc/dynamic_hold.md. In ep_tspc_dff the hand figure C V / I_off of X
       and XMP2 is about 140 times the simulated limit, because the off XMN1
       holds X near 0 V. Y, which leaks down through XMN2 and XMN3, is lost
       first. The test ``hold_hand_dff_high_1`` stays a listed miss, and so
       does ``hold_hand_dff_high_y``, whose hand figure from Y (18.5 us) is
       34 % short of the simulated 27.8 us. With D kept at 1, XMN1 holds X
       at 0 V, as that figure takes it, and it is 19 % short of the
       simulated 22.8 us (``hold_hand_dff_high_y_kept``). In ep_tspc_dffe
       the moved D does matter: XMP1 shares the charge of N1 with X, and a stored 1 is lost
       after 41.7 ns at sf, against 27.8 us for ep_tspc_dff. A deck of the
       test's own (``hold_hand_dffe_rerun``) gives the same 41.7 ns, while
       the hand level of X by charge sharing (``hold_hand_dffe_share``,
       1.43 V against 0.62 V simulated) is a listed miss.

Review of the constraint checks and the GDI energy
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix in the plan or design
     - Covered by
   * - Finding 32, a 30 % short constraint near zero
     - The D hold (fall) of ep_tspc_dffe is -0.4 ps at the first grid
       point. 30 % of it lies inside a search step, and 0.7 times a
       negative figure moves to the safe side, so a check that shortens by
       30 % cannot tell a right figure from a wrong one.
     - Low
     - Each constraint is shortened by the larger of 30 % of its magnitude
       and three search steps, toward the failing side, at the first grid
       point at least 20 ps from zero. signoff does not simulate the
       constraints of ep_tspc_dffe, which runs its logic on its own
       vectors, or any pulse width, so the project's test judges them.
     - Tests ``seq_hand_dffe_d_setup_rise`` and ``_fall``,
       ``seq_hand_dffe_d_hold_rise`` and ``_fall``,
       ``seq_hand_dffe_e_setup_rise`` and ``_fall``,
       ``seq_hand_dffe_e_hold_falling_rise``,
       ``seq_hand_dffe_e_hold_fall``, ``seq_hand_dff_width_high`` and
       ``_low``, ``seq_hand_dffe_width_high`` and ``_low`` and
       ``seq_hand_latch_width_low`` in tests/test_seq_hand.tcl, with the
       choice of point and shortening in ``seq_hand_point_past_limit``,
       ``seq_hand_point_inside_limit``, ``seq_hand_shorten_share``,
       ``seq_hand_shorten_steps`` and ``seq_hand_shorten_negative``. The
       test found ``min_pulse_width_low`` of ep_tspc_dff stated below the
       bisection's passing end, because the Liberty writer rounded to the
       nearest picosecond. Constraints and pulse widths are now rounded up
       (``char_rounded_up_past`` in tests/test_char.tcl).
   * - Finding 33, GDI energy less than half of what the cell draws
     - Each input of a GDI arc counted as its ideal source's exchange, so a
       falling input handed back the energy that it stored on the rise. For
       ep_gdi_and2 at tt (A switching, B = 1, 5 fF) a power tool reported
       19.8 fJ a cycle from Liberty, while the cell and real drivers draw
       about 45 fJ.
     - High
     - Each input counts its charge times the rail on which its driver ends
       the edge, so a rising input counts at VDD and a falling one counts
       nothing. Liberty still subtracts what a power tool adds for the load
       and each switching pin.
     - Tests ``drivers_and2_A`` to ``drivers_mux2_S`` in
       tests/test_gdi_drivers.tcl, one point of each GDI arc with inverter
       drivers within 10 %, and ``drivers_planted_ideal_exchange``, which
       characterises ep_gdi_and2 in a copy with the old rule and must see
       the comparison fail. The energy comparisons with hand figures in
       tests/test_char_hand.tcl count the inputs in the same way.

Review of the constraint search and the slews across the two libraries
-----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix in the plan or design
     - Covered by
   * - Finding 31, the characterisation target out of reach of the search
     - Each of 174 problems a corner was bisected from cold ends in 14
       runs, to 1 ps, with its own relaxed run. A warm bracket still needs
       its ends, halvings and the relaxed run, and neighbouring points of
       a table differ by up to 0.36 ns, so the sequential cells took most
       of CI's time on two cores.
     - Medium
     - The search runs to 2 ps from a guess made of the solved points of
       its table, steps out by counted doublings and then halves. One
       relaxed run serves every point that measures the same delay. Each
       sequential cell and corner runs as make jobs of its own (delay
       tables, each constrained pin, CLK pulse widths) with one ngspice
       process each, merged last, and CI runs ``make -j$(nproc)``. The
       runs of each part and cell are printed. Constraint runs take time
       steps of up to 10 ps, which moves their delays by under 0.3 ps.
       With the wider D index below, a corner holds 246 problems, and
       halving alone left 7.5 runs a problem. Each run's push-out now
       gives a score, the logarithm of the push-out over its limit, and
       the search aims where the line through two scores crosses zero,
       with a halving after any trial that lands on the side it did not
       expect or that leaves more than half of the bracket twice in a
       row; steps are rounded to 2 ps times a power of two. That gives
       6.0 runs a problem at tt and 5.8 at ss, relaxed runs included. A
       shared relaxed run for the high and the low CLK pulse moved
       ``min_pulse_width_low`` of ep_tspc_dff by 59 ps, which
       ``seq_hand_dff_width_low`` caught, so each pulse width keeps a
       relaxed run of its own. A relaxed run at the least data slew also
       served the 12 ns data slew, whose edge ends 1 ns from CLK and moves
       the delay by up to 3.5 ps; the setup of a falling D of ep_tspc_dff
       at that slew then lay 2.2 ps from the cold bisection, past the
       test's bound, so the points of each passing end share a run of
       their own. That moved the 12 ns entries by up to 20 ps (setup of
       a rising D of ep_tspc_dffe at tt and a CLK slew of 0.8 ns), and no
       other entry by more than 2 ps.
     - Tests ``seq_search_holds`` to ``seq_search_short_verdicts``,
       ``seq_scored_holds`` to ``seq_push_score_just_counted``,
       ``seq_relaxed_missing``, ``_garbled``, ``_failing`` and
       ``_absent`` and ``seq_merge`` to ``seq_part_unknown`` in
       tests/test_seq.tcl, and ``search_cold_setup_rising_rise_11``,
       ``search_cold_hold_rising_fall_23`` and
       ``search_cold_setup_rising_fall_04`` in tests/test_search_cold.tcl,
       three points against a cold bisection to 1 ps within 2 ps, and
       ``relaxed_rows_dff_setup`` to ``relaxed_rows_middle_close`` in
       tests/test_relaxed_rows.tcl. The two-core time of a whole
       ``.ci/run`` is in doc/liberty.md.
   * - Finding 34, GDI outputs reach the flip-flops at slews past their tables
     - OpenSTA scales a slew by the ratio of the threshold spans between
       ep_weave_gdi (45 to 60 %) and ep_weave (20 to 80 %), a factor of 4.
       At tt the multiplexer's output reached D of the second flip-flop at
       1.5 ns against a constraint index that ended at 0.8 ns, so the
       stage's setup was extrapolated. Once the load that the multiplexer
       and the AND pass through is counted, the AND's output also ran
       past the GDI index (0.66 ns at tt, 1.19 ns at sf, against 0.4 ns).
     - Medium
     - D of ep_tspc_dff, ep_tspc_dffe and ep_tspc_latch takes an index of
       0.05, 0.1, 0.2, 1.5 and 12 ns in its constraint and delay tables,
       above the greatest converted GDI transition at the rated load at
       any corner (11.54 ns at fs). The GDI index reaches 1.2 ns, and a
       run's phases lengthen with a slow data edge. A stage timed in
       OpenSTA counts on each net that drives a GDI diffusion input the
       load passed through to Y.
     - Tests ``char_reach_committed_tt`` to ``_fs`` and
       ``char_reach_index`` in tests/test_char.tcl, and
       ``stage_sta_extrapolation``, ``stage_sta_extrapolation_ss`` and
       ``stage_sta_setup_against_ngspice`` in tests/test_stage_sta.tcl.
       At tt OpenSTA gives 189.4 ps for the setup of the second flip-flop
       and the ngspice sweep of the extracted stage 217.8 ps. FOUT then
       carries 30.6 fF, over its rated 20 fF (``plan:case:fout_load``).
   * - Finding 35, models lost values in long phases
     - Models dropped any value after a phase's least hold, stopping the
       stage's model below 12 MHz.
     - High
     - A limit per stored value, and per data level since finding 37.
     - tests/test_stage_models.tcl
   * - Finding 36, a false lowest frequency
     - Guides bounded the stage at 12.0 MHz and the chain at 48.0 MHz,
       though the first flip-flop's D falls in CLK high only while FOUT is 0.
     - Medium
     - Floors withdrawn.
     - doc/stage.md and doc/dynamic_hold.md
   * - Finding 37, values kept with the data held
     - Models kept a stored value for ever while its data stayed at it,
       which the cells lose.
     - Medium
     - Limits measured with the data kept too, applied by data level.
     - tests/test_model_hold.tcl

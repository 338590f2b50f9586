# ep-weave build

MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF ?= signoff
CONFIG = signoff/ep_weave.toml

# output root: empty for the committed folders, build for CI
OUT ?=
ROOT = $(if $(OUT),$(OUT)/,)

CELLS = ep_gdi_and2 ep_gdi_mux2a ep_gdi_mux2 ep_tspc_dff ep_tspc_dffe ep_tspc_latch ep_fill_1 ep_fill_2 ep_fill_4
SLICES = ep_div23_gdi
CHAINS = ep_div23x2
SYNTH = rules/slice.tcl $(wildcard synth/*.tcl)

# characterisation: cells of each Liberty library, the CI corners, and the
# models generated from the typical Liberty
GDI_CELLS = ep_gdi_and2 ep_gdi_mux2a ep_gdi_mux2
SEQ_CELLS = ep_tspc_dff ep_tspc_dffe ep_tspc_latch
FILL_CELLS = ep_fill_1 ep_fill_2 ep_fill_4
CHAR_CORNERS = tt ss
CHAR = char/setup.tcl char/logic.tcl char/deck.tcl char/results.tcl char/wave.tcl char/sequential.tcl char/characterise.tcl signoff/ep_weave.limits.toml signoff/ep_weave_corners.toml
LIBERTY = $(foreach corner,$(CHAR_CORNERS),$(ROOT)lib/ep_weave__$(corner).lib $(ROOT)lib/ep_weave_gdi__$(corner).lib)
MODELS = $(foreach cell,$(GDI_CELLS) $(SEQ_CELLS),$(ROOT)verilog/$(cell).v)

.SECONDEXPANSION:

.PHONY: all views site extract block liberty models gdi-levels dynamic-hold test signoff cases corners corners-liberty mc bench-synth bench-tspc swing-check study-gdi-energy sta-stage clean

all: views extract block liberty models

# synthesise and write views of every cell; the GDS goes to build/gds
views: site $(foreach cell,$(CELLS) $(SLICES) $(CHAINS),$(ROOT)mag/$(cell).mag)

# slices of the library's cells, from their stage netlists
DIV23_CELLS = ep_tspc_latch ep_tspc_dffe ep_gdi_and2 ep_gdi_mux2a ep_tspc_dff

$(ROOT)mag/ep_div23_gdi.mag: cells/ep_div23_gdi.spice $(foreach cell,$(DIV23_CELLS),$(ROOT)mag/$(cell).mag) $(SYNTH) | build
	EP_OUT=$(OUT) EP_SLICES=ep_div23_gdi $(MAGIC) synth/batch.tcl > build/slice-ep_div23_gdi.out 2>&1 || { cat build/slice-ep_div23_gdi.out; exit 1; }
	@grep -h "^ep::" build/slice-ep_div23_gdi.out

# chains of abutted stages
$(ROOT)mag/ep_div23x2.mag: cells/ep_div23_gdi.spice $(ROOT)mag/ep_div23_gdi.mag $(SYNTH) | build
	EP_OUT=$(OUT) EP_CHAINS="ep_div23x2 ep_div23_gdi 2" $(MAGIC) synth/batch.tcl > build/chain-ep_div23x2.out 2>&1 || { cat build/chain-ep_div23x2.out; exit 1; }
	@grep -h "^ep::" build/chain-ep_div23x2.out

$(ROOT)mag/%.mag: cells/%.spice $(SYNTH) | build
	EP_OUT=$(OUT) EP_CELLS=$* $(MAGIC) synth/batch.tcl > build/synth-$*.out 2>&1 || { cat build/synth-$*.out; exit 1; }
	@grep -h "^ep::" build/synth-$*.out

build:
	mkdir -p build/gds

site: rules/slice.tcl tools/site.tcl
	tclsh tools/site.tcl $(ROOT)lef

# the routed block of the row cells, placed and routed by OpenROAD
PYTHON ?= $(or $(PYTHON_EXE),python3)
BLOCK = build/block
TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

block: views
	mkdir -p $(BLOCK)
	tclsh block/router_lef.tcl $(ROOT)lef $(BLOCK)/lef
	EP_SITE_LEF=$(ROOT)lef/ep_slice.lef EP_CELL_LEF=$(BLOCK)/lef EP_RUN=$(BLOCK) openroad -exit block/flow.tcl > $(BLOCK)/flow.log 2>&1 || { tail -20 $(BLOCK)/flow.log; exit 1; }
	@grep -E "Design area|^Total wire length = " $(BLOCK)/flow.log | sort -u
	@grep "Number of violations = " $(BLOCK)/flow.log | tail -1 | grep -q "= 0\.$$" || { echo "block: the detailed router left violations"; grep "Number of violations = " $(BLOCK)/flow.log | tail -1; exit 1; }
	$(PYTHON) block/merge.py $(TECH_LEF) $(ROOT)lef/ep_slice.lef $(BLOCK)/lef build/gds $(BLOCK)/6_final.def $(BLOCK)/6_final.gds

# netlists with parasitics and the LVS match
extract: views
	$(SIGNOFF) extract $(CONFIG) $(CELLS) $(SLICES) $(CHAINS)

# the netlists that make extract writes
$(foreach cell,$(CELLS),build/extracted/$(cell).spice): extract

# Characterise one cell at one corner in a run folder of its own. A
# sequential cell runs as several jobs, one for its delay tables, one for
# each constrained input and one for the CLK pulse widths, which a last
# step merges.
PARTS_ep_tspc_dff = delays D CLK
PARTS_ep_tspc_dffe = delays D E CLK
PARTS_ep_tspc_latch = delays D CLK

.PRECIOUS: build/char/%.part build/char/%.dict

build/char/%.part: build/extracted/$$(firstword $$(subst ., ,$$(notdir $$*))).spice $(CHAR)
	@mkdir -p $(dir $@)
	tclsh char/characterise.tcl $(firstword $(subst ., ,$(notdir $*))) $(patsubst %/,%,$(dir $*)) $(lastword $(subst ., ,$(notdir $*)))

build/char/%.dict: $$(if $$(PARTS_$$(notdir $$*)),$$(foreach part,$$(PARTS_$$(notdir $$*)),build/char/$$*.$$(part).part),build/extracted/$$(notdir $$*).spice) $(CHAR)
	@mkdir -p $(dir $@)
	tclsh char/characterise.tcl $(notdir $*) $(patsubst %/,%,$(dir $*)) $(if $(PARTS_$(notdir $*)),merge)

# Liberty of the CI corners
liberty: $(LIBERTY)

$(ROOT)lib/ep_weave__%.lib: $(foreach cell,$(SEQ_CELLS) $(FILL_CELLS),build/char/%/$(cell).dict) char/liberty.tcl char/hold.tcl doc/dynamic_hold.md
	tclsh char/liberty.tcl ep_weave $* $@ $(ROOT)lef

$(ROOT)lib/ep_weave_gdi__%.lib: $(foreach cell,$(GDI_CELLS),build/char/%/$(cell).dict) char/liberty.tcl
	tclsh char/liberty.tcl ep_weave_gdi $* $@ $(ROOT)lef

# Verilog models with delays from the typical Liberty
models: $(MODELS)

$(ROOT)verilog/ep_gdi_%.v: $(ROOT)lib/ep_weave_gdi__tt.lib char/verilog.tcl char/libread.tcl char/logic.tcl
	tclsh char/verilog.tcl $< ep_gdi_$* $@

$(ROOT)verilog/ep_tspc_%.v: $(ROOT)lib/ep_weave__tt.lib char/verilog.tcl char/libread.tcl char/logic.tcl
	tclsh char/verilog.tcl $< ep_tspc_$* $@

# levels of the GDI outputs at every corner, which bound the GDI slew thresholds
GDI_LEVEL_CELLS = ep_gdi_and2 ep_gdi_mux2
LEVEL_CORNERS = tt ss ff sf fs
gdi-levels: $(foreach corner,$(LEVEL_CORNERS),$(foreach cell,$(GDI_LEVEL_CELLS),build/char/$(corner)/$(cell).dict))
	tclsh char/levels.tcl $(LEVEL_CORNERS)

# the longest CLK phases that the TSPC cells hold at 100 C and 3.6 V at
# five processes, with a digest of each netlist
HOLD_CELLS = ep_tspc_dff ep_tspc_dffe ep_tspc_latch

dynamic-hold: $(foreach cell,$(HOLD_CELLS),build/extracted/$(cell).spice) char/hold.tcl char/setup.tcl
	tclsh char/hold.tcl

# the tests simulate the extracted netlists too
test: extract
	tclsh tests/all.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

# the synthesiser's own cases that it draws, judged by signoff/synth_cases.toml
CASES = case_xor2 case_ebuf case_aoi_n case_mux12 case_widths3

cases: | build
	EP_OUT=build/cases EP_SOURCE=tests/cases/synth EP_CELLS="$(CASES)" $(MAGIC) synth/batch.tcl > build/cases.out 2>&1 || { cat build/cases.out; exit 1; }
	@grep -h "^ep::" build/cases.out
	tclsh tools/site.tcl build/cases/lef

# Liberty at ff, sf and fs, into lib/corners, which CI does not rebuild
CORNERS = ff sf fs
CORNER_LIBERTY = $(foreach corner,$(CORNERS),lib/corners/ep_weave__$(corner).lib lib/corners/ep_weave_gdi__$(corner).lib)

corners-liberty: $(CORNER_LIBERTY)

lib/corners/ep_weave__%.lib: $(foreach cell,$(SEQ_CELLS) $(FILL_CELLS),build/char/%/$(cell).dict) char/liberty.tcl char/hold.tcl doc/dynamic_hold.md
	@mkdir -p lib/corners
	tclsh char/liberty.tcl ep_weave $* $@ lef

lib/corners/ep_weave_gdi__%.lib: $(foreach cell,$(GDI_CELLS),build/char/%/$(cell).dict) char/liberty.tcl
	@mkdir -p lib/corners
	tclsh char/liberty.tcl ep_weave_gdi $* $@ lef

# the divider, mode-change, chain and swing rows at ff, sf and fs and the
# Liberty there, written to doc/corners.md with a digest of each netlist
# and characteriser source they used
corners: extract corners-liberty
	tclsh tools/corners.tcl run

# 500 mismatch samples of the stage's divider and energy benches at tt,
# with the spread of the power-delay product, written to doc/mismatch.md
mc: extract
	tclsh tools/mc.tcl

# seconds per cell for synthesis and views, and planning time against
# device count for the cells and the synthesiser's cases; no test
bench-synth: | build
	EP_OUT=build/bench EP_CELLS="$(CELLS)" $(MAGIC) synth/batch.tcl 2>&1 | grep "^time:"
	tclsh tools/bench_plan.tcl

# schematic benches of the flip-flops, the latch and the corners' drive currents, a make job a deck
BENCH_CORNERS = tt ss ff sf fs
BENCH_DECKS = tspc_capture tspc_levels tspc_idle tspc_latch corner_currents
BENCH_RUNS = $(foreach corner,$(BENCH_CORNERS),$(foreach deck,$(BENCH_DECKS),build/benches/$(corner)/$(deck).txt))

bench-tspc: $(BENCH_RUNS)
	@cat $^

build/benches/%.txt: benches/run_bench.tcl benches/$$(notdir $$*).sp cells/ep_tspc_dff.spice cells/ep_tspc_dffe.spice cells/ep_tspc_latch.spice cells/ep_gdi_and2.spice cells/ep_gdi_mux2a.spice
	@mkdir -p $(dir $@)
	tclsh benches/run_bench.tcl benches/$(notdir $*).sp $(patsubst %/,%,$(dir $*)) > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

# swing of the multiplexer without its auxiliary pair against (VDD - Vtn) - |Vtp|
swing-check: views
	tclsh benches/swing_check.tcl tt ss

# energy that a GDI AND draws through its inputs, a one-off study
study-gdi-energy: extract
	sed "s|@PDK_ROOT@|$(PDK_ROOT)|" benches/gdi_input_energy.sp > build/gdi_input_energy.sp
	ngspice -b build/gdi_input_energy.sp 2>&1 | grep -E "^(ylow|yhigh|[a-z_]+_fj|[a-z_]+_fc) ="

clean:
	rm -rf build

# ngspice sweep of DFF2's setup in the extracted stage, then OpenSTA of the stage with its check of every table index
sta-stage:
	tclsh benches/stage_setup.tcl -corner $(or $(STAGE_CORNER),tt) -lib $(ROOT)lib
	tclsh tools/sta_stage.tcl -corner $(or $(STAGE_CORNER),tt) -lib $(ROOT)lib

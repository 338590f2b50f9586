# corners report tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root tools corners.tcl]

set cases [file join $::harness_root tests cases corners]
set netlists [file join $cases netlists]
proc slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

puts "digests against fresh netlists"
test corners_match {corners::check [slurp [file join $cases report.md]] $netlists} 2
# b's digest is a's in the stale report, and cut short in the garbled one
test_error corners_stale {corners::check [slurp [file join $cases stale.md]] $netlists} "b differ from the netlists that the corners report ran on*"
test_error corners_stale_levels {corners::check [slurp [file join $cases stale.md]] $netlists gdi_levels.md "make gdi-levels"} "b differ from the netlists that gdi_levels.md ran on; run make gdi-levels again"
test_error corners_garbled {corners::check [slurp [file join $cases garbled.md]] $netlists} "cannot read the digest line '| b | *"
test_error corners_no_digests {corners::check [slurp [file join $cases empty.md]] $netlists} "the report has no digests under '## Netlists'"
test_error corners_missing_netlist {corners::check [slurp [file join $cases report.md]] [file join $cases nowhere]} "cannot read *nowhere/a.spice"

puts "row lines of signoff sim"
set text "row divide_by_3, met: 3 input periods (at least 3) at ff\nrow mux_swing_without_aux, measured: 32.0 % at ff"
test corners_rows {dict keys [corners::rows $text]} {divide_by_3 mux_swing_without_aux}
test corners_row_state {lindex [dict get [corners::rows $text] divide_by_3] 0} met
test_error corners_rows_garbled {corners::rows "row divide_by_3 met 3"} "cannot read the row line 'row divide_by_3 met 3'"
test_error corners_rows_none {corners::rows "Not a sign-off."} "signoff sim printed no row"

puts "values of signoff sim"
set text "row,where,value,unit,netlist\ndivide_by_3,ff,3.0,input periods,layout\ndivide_by_3,sf,2.0,input periods,layout"
test corners_values {dict get [corners::values $text] divide_by_3} {ff 3.0 sf 2.0}
test_error corners_values_header {corners::values "divide_by_3,ff,3.0,x,layout"} "the values file does not start with its header"
test_error corners_values_garbled {corners::values "row,where,value,unit,netlist\ndivide_by_3,ff,three,x,layout"} "cannot read the values line 'divide_by_3,ff,three,x,layout'"

puts "the whole report: netlists, Liberty and sources"
set tree [file join $cases tree]
set corners::corners {ff}
set corners::inputs {inputs/corners.toml}
test corners_sources {corners::sources $tree} {char/one.tcl char/two.tcl inputs/corners.toml}
test_error corners_sources_none {corners::sources [file join $cases nowhere]} "no characteriser sources in *nowhere/char"
test corners_liberty_files {corners::liberty_files} {lib/corners/ep_weave__ff.lib lib/corners/ep_weave_gdi__ff.lib}
test corners_report {corners::check_report [slurp [file join $cases full.md]] $tree $netlists} {2 3 2}
# char/two.tcl has the digest of char/one.tcl in the report
test_error corners_source_changed {corners::check_report [slurp [file join $cases source_changed.md]] $tree $netlists} "char/two.tcl differ from the files under '## Sources' of the corners report; run make corners again"
test_error corners_source_unlisted {corners::check_report [slurp [file join $cases source_unlisted.md]] $tree $netlists} "char/two.tcl is not under '## Sources' of the corners report; run make corners again"
test_error corners_liberty_changed {corners::check_report [slurp [file join $cases liberty_changed.md]] $tree $netlists} "lib/corners/ep_weave_gdi__ff.lib differ from the files under '## Liberty'*"
test_error corners_liberty_elsewhere {corners::check_report [slurp [file join $cases liberty_elsewhere.md]] $tree $netlists} "lib/corners/ep_weave_gdi__ff.lib is not under '## Liberty'*"
test_error corners_no_liberty {corners::check_report [slurp [file join $cases no_liberty.md]] $tree $netlists} "the report has no digests under '## Liberty'"
# a stale netlist fails the whole report as it fails the netlists alone
test_error corners_report_stale {corners::check_report [slurp [file join $cases full.md]] $tree [file join $cases nowhere]} "cannot read *nowhere/a.spice"
test_error corners_listed_missing {corners::check_files "## Liberty\n\n| lib/corners/none.lib | [string repeat 0 64] |" Liberty $tree {}} "cannot read *tree/lib/corners/none.lib"

puts "rows not measured and rows held open"
set measured {divide_by_3 {ff 3.0 sf 3.0}}
test corners_cells_met {corners::cells divide_by_3 met $measured {ff sf} {}} {{3 3} 0}
test corners_cells_missed {corners::cells divide_by_3 missed $measured {ff sf} {}} {{3 3} 1}
test_error corners_cells_absent {corners::cells divide_by_3 met $measured {ff fs} {}} "the values file has no divide_by_3 at fs"
test corners_cells_pending {corners::cells reference_fmax_div3 {not measured} $measured {ff sf} {reference_fmax_div3}} {{{not measured} {not measured}} 0}
test corners_cells_not_pending {corners::cells reference_fmax_div3 {not measured} $measured {ff sf} {reference_power_div3}} {{{not measured} {not measured}} 1}
set path [file join $::harness_root build test_corners_pending]
set fd [open $path w]
puts $fd "# open items\nep_weave:spec:reference_divide_by_3  not built\nplan:spec:reference_fmax_div3  not built\nplan:cell:ep_inv_1  not drawn\nep_weave:logic:ep_tspc_dffe/tt/liberty/Q  tool: reason"
close $fd
test corners_pending {corners::pending $path} {reference_divide_by_3 reference_fmax_div3}
test_error corners_pending_missing {corners::pending [file join $cases nowhere pending]} "cannot read *nowhere/pending"

puts "cells of a Liberty file"
test corners_liberty_cells {corners::liberty_cells [file join $tree lib corners ep_weave__ff.lib]} {ep_tspc_dff ep_fill_1}
test_error corners_liberty_empty {corners::liberty_cells [file join $tree empty.lib]} "*empty.lib holds no cell"

harness_done

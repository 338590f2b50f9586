# which constraint points of a flip-flop share a relaxed run, and the
# relaxed delays that decide it

source [file join [file dirname [info script]] harness.tcl]
foreach part {setup logic deck results wave sequential} {
    source [file join $::harness_root char $part.tcl]
}
namespace eval char {variable program ngspice}

# problems of D of one table at one CLK slew index, by data slew index
proc table_problems {cell type edge i} {
    set found {}
    foreach problem [char::seq_problems $cell] {
        if {[dict get $problem pin] eq "D" && [dict get $problem type] eq $type
            && [dict get $problem edge] eq $edge && [dict get $problem i] == $i} {
            dict set found [dict get $problem j] $problem
        }
    }
    return $found
}

puts "rows of ep_tspc_dff"
# D's slews 0.05, 0.1 and 0.2 ns end 2 ns before CLK at the passing end,
# 1.5 ns at 2.25 ns and 12 ns at 11 ns, so three rows a CLK slew and
# states, shared by setup and hold
set setup [table_problems ep_tspc_dff setup_rising rise 1]
set hold [table_problems ep_tspc_dff hold_rising fall 1]
test relaxed_rows_dff_setup {lmap j {0 1 2 3 4} {dict get $setup $j row}} \
    {{clock !D D i 1 j 0} {clock !D D i 1 j 0} {clock !D D i 1 j 0} {clock !D D i 1 j 3} {clock !D D i 1 j 4}}
test relaxed_rows_dff_points {lmap j {0 1 2 3 4} {dict get $setup $j relaxed_point}} {{1 0} {1 0} {1 0} {1 3} {1 4}}
test relaxed_rows_dff_shared_with_hold {
    expr {[dict get $hold 4 row] eq [dict get $setup 4 row] && [dict get $hold 0 row] eq [dict get $setup 0 row]}
} 1
test relaxed_rows_dff_passing {lmap j {0 2 3 4} {dict get $setup $j passing}} {2.0 2.0 2.25 11.0}

# the latch keeps its own rows: setup by data slew, hold one a table
set latch [table_problems ep_tspc_latch setup_rising rise 2]
test relaxed_rows_latch_setup {lmap j {0 4} {dict get $latch $j row}} {{setup !D D j 0} {setup !D D j 4}}
set latch [table_problems ep_tspc_latch hold_rising rise 2]
test relaxed_rows_latch_hold {lsort -unique [lmap j {0 1 2 3 4} {dict get $latch $j row}]} {{hold D !D}}

puts "relaxed delays of ep_tspc_dffe at tt"
# Each point's own relaxed run at the slowest CLK, hold of a falling D,
# where a 12 ns data edge moves the delay most. The points that share a
# row agree within 0.1 ps; the 12 ns edge moves the delay by over 1 ps,
# which is why it has a row of its own.
set cell ep_tspc_dffe
set corner tt
set problems [table_problems $cell hold_rising fall 2]
set folder [file join $::harness_root build tests relaxed_rows]
set session [char::session_open $cell $corner $folder]
set status [catch {
    set runs [lmap j {0 2 3 4} {
        set problem [dict get $problems $j]
        char::problem_run $cell $problem [dict get $problem passing]
    }]
    set waves [char::seq_simulate session $runs relaxed]
    set vdd [dict get [char::corner $corner] vdd]
    set delays {}
    foreach j {0 2 3 4} run $runs wave $waves {
        set verdict [char::judge $wave [dict get $run watch] [char::run_spec $cell $run $vdd]]
        if {![dict get $verdict pass]} {
            error "the relaxed run at data slew index $j fails: [dict get $verdict reason]"
        }
        dict set delays $j [expr {[dict get $verdict delay] * 1e12}]
    }
    set delays
} delays]
char::session_close $session
test relaxed_rows_ran {expr {$status ? $delays : ""}} {}
if {!$status} {
    foreach j {0 2 3 4} {
        puts [format "  data slew %s ns: %.2f ps, %+.2f ps from 0.05 ns" [dict get $problems $j data_slew] \
            [dict get $delays $j] [expr {[dict get $delays $j] - [dict get $delays 0]}]]
    }
    test relaxed_rows_shared_agree {expr {abs([dict get $delays 2] - [dict get $delays 0]) < 0.1}} 1
    test relaxed_rows_slow_apart {expr {abs([dict get $delays 4] - [dict get $delays 0]) > 1.0}} 1
    test relaxed_rows_middle_close {expr {abs([dict get $delays 3] - [dict get $delays 0]) < 0.2}} 1
}

harness_done

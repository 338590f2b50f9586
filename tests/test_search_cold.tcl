# warm constraint search against a cold bisection

source [file join [file dirname [info script]] harness.tcl]
foreach part {setup logic deck results wave sequential libread} {
    source [file join $::harness_root char $part.tcl]
}
namespace eval char {variable program ngspice}

set cell ep_tspc_dff
set corner tt
set folder [file join $::harness_root build tests search_cold]
set liberty_path [file join $::harness_root lib ep_weave__$corner.lib]

# Three points of the committed tables: inside the table, on its edge
# at the slowest CLK, and at the slowest data slew, which the warm
# search reaches only by a long step. Each is {type edge i j}.
set chosen {{setup_rising rise 1 1} {hold_rising fall 2 3} {setup_rising fall 0 4}}

# Liberty states each constraint rounded up to 0.1 ps, and the warm
# search stops within 2 ps of the edge, the cold one within 1 ps.
set bound [expr {0.002 + 0.0001}]

# Liberty entry of a constraint table at grid indices
proc liberty_entry {library type edge i j} {
    set pin [char::named [char::named $library cell $::cell] pin D]
    foreach timing [char::children $pin timing] {
        if {[char::attribute $timing timing_type] ne $type} continue
        set table [lindex [char::children $timing ${edge}_constraint] 0]
        return [list [lindex [char::table_values $table values] $i $j] \
            [lindex [char::table_values $table index_1] 0 $i] [lindex [char::table_values $table index_2] 0 $j]]
    }
    error "$::cell D has no $type table"
}

# Evaluator of the cold bisection: the first run of each problem at its
# passing end sets its own relaxed delay, as a search without rows does.
proc cold_verdicts {problems trials} {
    global session relaxed
    set vdd [dict get [char::corner $::corner] vdd]
    set runs [lmap trial $trials {
        lassign $trial index value
        char::problem_run $::cell [lindex $problems $index] $value
    }]
    set waves [char::seq_simulate session $runs "cold[incr ::step]"]
    set verdicts {}
    foreach trial $trials run $runs wave $waves {
        lassign $trial index value
        set problem [lindex $problems $index]
        if {$value == [dict get $problem passing] && ![dict exists $relaxed $index]} {
            set verdict [char::judge $wave [dict get $run watch] [char::run_spec $::cell $run $vdd]]
            if {![dict get $verdict pass]} {
                error "[char::describe_problem $problem]: the relaxed run fails"
            }
            dict set relaxed $index [dict get $verdict delay]
        }
        set verdict [char::judge $wave [dict get $run watch] [char::run_spec $::cell $run $vdd [dict get $relaxed $index]]]
        lappend verdicts [dict get $verdict pass]
    }
    return $verdicts
}

puts "problems of $cell at $corner"
set library [char::read_liberty [char::slurp $liberty_path "the Liberty"]]
set problems {}
set stated {}
foreach point $chosen {
    lassign $point type edge i j
    set found [lmap problem [char::seq_problems $cell] {
        if {[dict get $problem type] ne $type || [dict get $problem edge] ne $edge || [dict get $problem pin] ne "D"
            || [dict get $problem i] != $i || [dict get $problem j] != $j} continue
        set problem
    }]
    test search_cold_problem_${type}_${edge}_$i$j {llength $found} 1
    lassign [liberty_entry $library $type $edge $i $j] value clock_slew data_slew
    test search_cold_slews_${type}_${edge}_$i$j {
        expr {[dict get [lindex $found 0] slew] == $clock_slew && [dict get [lindex $found 0] data_slew] == $data_slew}
    } 1
    lappend problems [lindex $found 0]
    lappend stated $value
}

puts "cold bisection to 1 ps in one ngspice process"
set step 0
set relaxed {}
set session [char::session_open $cell $corner $folder]
set status [catch {
    char::bisect [lmap problem $problems {list [dict get $problem passing] [dict get $problem failing]}] \
        [list cold_verdicts $problems] 0.001 16
} cold]
char::session_close $session
test search_cold_ran {expr {$status == 0 ? "" : $cold}} {}
if {!$status} {
    foreach problem $problems value $stated figure $cold {
        set name search_cold_[dict get $problem type]_[dict get $problem edge]_[dict get $problem i][dict get $problem j]
        puts [format "  %s: Liberty %.1f ps, cold %.1f ps, %.1f ps apart" [char::describe_problem $problem] \
            [expr {$value * 1e3}] [expr {$figure * 1e3}] [expr {($value - $figure) * 1e3}]]
        test $name {expr {abs($value - $figure) <= $bound}} 1
    }
}

# the bound catches a figure one search step off
test search_cold_bound_inside {expr {abs(0.00209 - 0.0) <= $bound}} 1
test search_cold_bound_past {expr {abs(0.00211 - 0.0) <= $bound}} 0

harness_done

#!/usr/bin/env tclsh
# GDI output levels and slew thresholds

package require sha256

set here [file dirname [file normalize [info script]]]
source [file join $here setup.tcl]

namespace eval char {
    variable levels_report [file join $root doc gdi_levels.md]
}

# slew thresholds in % of VDD inside every stated level: the least
# multiple of 5 above every low level and the greatest below every high one
proc char::slew_pair {levels} {
    if {![llength $levels]} {
        error "no levels to derive slew thresholds from"
    }
    set low 0.0
    set high 100.0
    foreach entry $levels {
        lassign $entry name low_pct high_pct
        foreach value [list $low_pct $high_pct] {
            if {![string is double -strict $value] || $value < 0 || $value > 100} {
                error "level '$value' of $name is not a share of VDD in %"
            }
        }
        if {$low_pct >= $high_pct} {
            error "$name: low level $low_pct % is not below high level $high_pct %"
        }
        set low [expr {max($low, $low_pct)}]
        set high [expr {min($high, $high_pct)}]
    }
    set lower [expr {5 * (int(floor($low / 5.0)) + 1)}]
    set upper [expr {5 * (int(ceil($high / 5.0)) - 1)}]
    if {$lower >= $upper} {
        error "no slew thresholds fit between a low level of $low % and a high level of $high %"
    }
    return [list $lower $upper]
}

# refuse a threshold pair that an output does not cross
proc char::check_slew_pair {pair levels} {
    lassign $pair lower upper
    if {!($lower < $upper)} {
        error "slew thresholds $lower and $upper are not in order"
    }
    foreach entry $levels {
        lassign $entry name low_pct high_pct
        if {$lower <= $low_pct} {
            error "the lower slew threshold $lower % is not above the low level of $name ($low_pct %)"
        }
        if {$upper >= $high_pct} {
            error "the upper slew threshold $upper % is not below the high level of $name ($high_pct %)"
        }
    }
    return $pair
}

# Slew thresholds of a Liberty library in %, as {lower upper}
proc char::library_thresholds {library} {
    set pair {}
    foreach name {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise} {
        set value [attribute $library $name]
        if {![string is double -strict $value]} {
            error "$name of [lindex [dict get $library arguments] 0] is '$value', not a number"
        }
        lappend pair $value
    }
    return $pair
}

# Greatest output transition of a library's cells at each cell's rated
# load (its max_capacitance), scaled as OpenSTA scales a slew that enters
# a library with other thresholds: by the ratio of the threshold spans.
# Returns {slew cell output related edge}.
proc char::converted_reach {library thresholds} {
    lassign [library_thresholds $library] low high
    lassign $thresholds target_low target_high
    set factor [expr {($target_high - $target_low) / double($high - $low)}]
    set best {}
    foreach cell [children $library cell] {
        set cell_name [lindex [dict get $cell arguments] 0]
        foreach pin [children $cell pin] {
            if {[attribute $pin direction] ne "output"} continue
            set pin_name [lindex [dict get $pin arguments] 0]
            set rated [attribute $pin max_capacitance]
            foreach timing [children $pin timing] {
                foreach edge {rise fall} {
                    set tables [children $timing ${edge}_transition]
                    if {[llength $tables] != 1} {
                        error "$cell_name $pin_name: the arc from [attribute $timing related_pin] has no ${edge}_transition table"
                    }
                    set table [lindex $tables 0]
                    set loads [lindex [table_values $table index_2] 0]
                    set column [lsearch -exact -real $loads $rated]
                    if {$column < 0} {
                        error "$cell_name $pin_name: the ${edge}_transition table from [attribute $timing related_pin] has no column at the rated load $rated"
                    }
                    foreach row [table_values $table values] {
                        set slew [expr {[lindex $row $column] * $factor}]
                        if {![llength $best] || $slew > [lindex $best 0]} {
                            set best [list $slew $cell_name $pin_name [attribute $timing related_pin] $edge]
                        }
                    }
                }
            }
        }
    }
    if {![llength $best]} {
        error "[lindex [dict get $library arguments] 0] has no output transition table"
    }
    return $best
}

# Least end of the indices of a pin's tables that take its slew: the
# constrained index of each constraint on the pin and the input index of
# each delay arc from it. Returns {slew what}.
proc char::pin_reach {library cell_name pin_name} {
    set cell [named $library cell $cell_name]
    set least {}
    set found 0
    foreach pin [children $cell pin] {
        set name [lindex [dict get $pin arguments] 0]
        foreach timing [children $pin timing] {
            set related [attribute $timing related_pin]
            foreach {table index} {rise_constraint index_2 fall_constraint index_2 cell_rise index_1 cell_fall index_1 rise_transition index_1 fall_transition index_1} {
                if {($index eq "index_2") != ($name eq $pin_name)} continue
                if {$index eq "index_1" && $related ne $pin_name} continue
                foreach group [children $timing $table] {
                    set end [lindex [table_values $group $index] 0 end]
                    incr found
                    if {![llength $least] || $end < [lindex $least 0]} {
                        set least [list $end "$table of $name from $related"]
                    }
                }
            }
        }
    }
    if {!$found} {
        error "$cell_name has no table that takes the slew of $pin_name"
    }
    return $least
}

# Refuse a library whose tables of pins that a GDI output may drive stop
# short of the GDI library's converted reach.
proc char::check_reach {library gdi_library pins} {
    lassign [converted_reach $gdi_library [library_thresholds $library]] reach cell output related edge
    foreach entry $pins {
        lassign $entry cell_name pin_name
        lassign [pin_reach $library $cell_name $pin_name] end what
        if {$end < $reach} {
            error "$cell_name $pin_name: the $what ends at $end ns, short of [format %.3f $reach] ns, the $edge transition of $cell $output from $related at its rated load"
        }
    }
    return $reach
}

# levels table of a report: {cell/corner low% high%} rows
proc char::read_levels {text} {
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {$line eq "## Levels"} {
            set inside 1
            continue
        }
        if {$inside && [string match "## *" $line]} break
        if {!$inside || ![string match "|*" $line]} continue
        if {[regexp {^\| cell |^\|---} $line]} continue
        if {![regexp {^\| ([a-z0-9_]+) \| ([a-z]+) \| [0-9.]+ \| [0-9.]+ \| ([0-9.]+) \| ([0-9.]+) \|$} $line -> cell corner low high]} {
            error "cannot read the levels line '$line'"
        }
        lappend rows [list $cell/$corner $low $high]
    }
    if {![llength $rows]} {
        error "the report has no levels under '## Levels'"
    }
    return $rows
}

# write the report from the characterisation results of each corner
proc char::levels_main {corners} {
    variable root
    variable levels_report
    if {![llength $corners]} {
        puts stderr "usage: tclsh char/levels.tcl CORNER ..."
        exit 2
    }
    set cells {ep_gdi_and2 ep_gdi_mux2}
    set rows {}
    set table {}
    foreach cell $cells {
        foreach corner $corners {
            if {[catch {read_results $corner $cell} results]} {
                puts stderr "levels: error: $results"
                exit 1
            }
            set vdd [dict get $results vdd]
            set low [dict get $results levels Y low]
            set high [dict get $results levels Y high]
            lappend rows [list $cell/$corner [format %.1f [expr {$low * 100}]] [format %.1f [expr {$high * 100}]]]
            lappend table [format "| %s | %s | %.3f | %.3f | %.1f | %.1f |" $cell $corner [expr {$low * $vdd}] [expr {$high * $vdd}] [expr {$low * 100}] [expr {$high * 100}]]
        }
    }
    lassign [slew_pair $rows] lower upper
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]

    set lines [list "# GDI output levels" ""]
    lappend lines "Generated by char/levels.tcl (make gdi-levels), do not edit. Run: `make gdi-levels` at commit $commit, on the extracted netlists of build/extracted." ""
    lappend lines "Each level is the least high level and the greatest low level that Y of the cell reached at the end of any characterisation run, over the whole grid of input slews and loads of the characterisation guide." ""
    lappend lines "## Levels" "" "| cell | corner | low (V) | high (V) | low (% of VDD) | high (% of VDD) |" "|---|---|---|---|---|---|"
    lappend lines {*}$table
    lappend lines "" "## Slew thresholds" "" "The least multiple of 5 % above every low level is $lower %, and the greatest below every high level is $upper %." ""
    lappend lines "## Netlists" "" "| netlist | sha256 |" "|---|---|"
    foreach cell $cells {
        lappend lines "| $cell | [::sha2::sha256 -hex -file [file join $root build extracted $cell.spice]] |"
    }
    spill $levels_report "[join $lines \n]\n"
    puts "levels: slew thresholds $lower and $upper %, written to doc/gdi_levels.md"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::levels_main $argv
}

#!/usr/bin/env tclsh
# Verilog models from Liberty

set here [file dirname [file normalize [info script]]]
source [file join $here setup.tcl]
source [file join $here logic.tcl]
source [file join $here libread.tcl]

# Verilog expression of a Liberty function. Liberty binds ! first, then
# ^, &, and | last, where Verilog binds & before ^, so an operand that
# is itself a group of operators is bracketed.
proc char::verilog_expression {function} {
    set tokens [tokens $function]
    set position 0
    lassign [verilog_operands $function $tokens position 0] text
    if {$position != [llength $tokens]} {
        error "cannot read the function '$function' at '[lindex $tokens $position]'"
    }
    return $text
}

# one level of Liberty's operators (0 for |, 1 for &, 2 for ^, 3 for an
# operand), as its text and whether it is a group of operators
proc char::verilog_operands {function tokens positionVar level} {
    upvar 1 $positionVar position
    if {$level == 3} {
        set token [lindex $tokens $position]
        incr position
        switch -regexp -- $token {
            {^!$} {
                lassign [verilog_operands $function $tokens position 3] text
                return [list "~$text" 0]
            }
            {^\($} {
                lassign [verilog_operands $function $tokens position 0] inner
                if {[lindex $tokens $position] ne ")"} {
                    error "the function '$function' has an unclosed bracket"
                }
                incr position
                return [list "($inner)" 0]
            }
            {^0$} {return [list "1'b0" 0]}
            {^1$} {return [list "1'b1" 0]}
            {^[A-Za-z_]} {return [list $token 0]}
        }
        error "cannot read the function '$function' at '$token'"
    }
    set operator [lindex {| & ^} $level]
    set operands [list [verilog_operands $function $tokens position [expr {$level + 1}]]]
    while {[lindex $tokens $position] eq $operator} {
        incr position
        lappend operands [verilog_operands $function $tokens position [expr {$level + 1}]]
    }
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    set texts {}
    foreach operand $operands {
        lassign $operand text group
        lappend texts [expr {$group ? "($text)" : $text}]
    }
    return [list [join $texts " $operator "] 1]
}

# the middle entry of a table and its indices
proc char::middle {group} {
    set slews [lindex [table_values $group index_1] 0]
    set loads [lindex [table_values $group index_2] 0]
    set values [table_values $group values]
    set i [expr {[llength $slews] / 2}]
    set j [expr {[llength $loads] / 2}]
    set value [lindex $values $i $j]
    if {$value eq ""} {
        error "[dict get $group type] has no value at the middle of its index"
    }
    return [list $value [lindex $slews $i] [lindex $loads $j]]
}

# a cell group of a library
proc char::find_cell {library cell} {
    foreach group [children $library cell] {
        if {[lindex [dict get $group arguments] 0] eq $cell} {
            return $group
        }
    }
    error "the library has no cell $cell"
}

# Verilog model of one cell
proc char::verilog {library cell} {
    set group [find_cell $library $cell]
    set name [lindex [dict get $library arguments] 0]
    set ports {}
    set assigns {}
    set paths {}
    set points {}
    set legal {}
    foreach pin [children $group pin] {
        set pin_name [lindex [dict get $pin arguments] 0]
        set direction [attribute $pin direction]
        switch -- $direction {
            input {
                lappend ports "    input  $pin_name"
                if {[has_attribute $pin ep_complement_of]} {
                    lappend legal "([attribute $pin ep_complement_of] ^ $pin_name)"
                }
            }
            output {
                lappend ports "    output $pin_name"
                lappend assigns [list $pin_name [verilog_expression [attribute $pin function]]]

                # one path a timing group, at the middle of its tables
                set timings [children $pin timing]
                if {![llength $timings]} {
                    error "output $pin_name of $cell has no timing arc"
                }
                foreach timing $timings {
                    set related [attribute $timing related_pin]
                    set delays {}
                    foreach table {cell_rise cell_fall} {
                        set found [children $timing $table]
                        if {[llength $found] != 1} {
                            error "the arc $related to $pin_name of $cell has no $table table"
                        }
                        lassign [middle [lindex $found 0]] value slew load
                        lappend delays [format %.3f $value]
                        lappend points [list $slew $load]
                    }
                    lappend paths "        ($related => $pin_name) = ([join $delays {, }]);"
                }
            }
            default {
                error "pin $pin_name of $cell has direction $direction, which the generator does not handle"
            }
        }
    }
    if {![llength $assigns]} {
        error "$cell has no output"
    }
    set points [lsort -unique $points]
    if {[llength $points] != 1} {
        error "the tables of $cell do not share one middle point"
    }
    lassign [lindex $points 0] slew load

    set lines [list "// $cell timed model, generated by char/verilog.tcl from $name with each delay at [format %g $slew] ns input slew and [format %g [expr {$load * 1000}]] fF; do not edit"]
    lappend lines "`timescale 1ns / 1ps" "module $cell (" [join $ports ",\n"] ");"
    foreach entry $assigns {
        lassign $entry output expression
        if {[llength $legal]} {
            lappend lines "    assign $output = [join $legal { & }] ? ($expression) : 1'bx;"
        } else {
            lappend lines "    assign $output = $expression;"
        }
    }
    lappend lines "" "    specify" {*}$paths "    endspecify" "endmodule"
    return "[join $lines \n]\n"
}

# write the model of one cell from a Liberty file
proc char::verilog_main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh char/verilog.tcl LIB_FILE CELL VERILOG_FILE"
        exit 2
    }
    lassign $arguments path cell target
    if {[catch {
        verilog [read_liberty [slurp $path "the Liberty file"]] $cell
    } model]} {
        puts stderr "verilog: error: $path: $model"
        exit 1
    }
    spill $target $model
    puts "verilog: $cell written to $target"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::verilog_main $argv
}

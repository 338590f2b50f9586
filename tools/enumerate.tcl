#!/usr/bin/env tclsh
# diffusion break enumerator

namespace eval enumerate {
    variable root [::file normalize [::file join [::file dirname [info script]] ..]]
    variable limit 8
    variable models {
        sky130_fd_pr__nfet_g5v0d10v5 n
        sky130_fd_pr__pfet_g5v0d10v5 p
    }
}

# read the rule table once
proc enumerate::rules {} {
    variable root
    variable table
    if {![info exists table]} {
        set table [source [::file join $root rules slice.tcl]]
    }
    return $table
}

# count the fingers of one device
# N = ceil(W / band), worked in whole grid steps so that a width equal to
# the band stays one finger instead of failing on a floating remainder.
proc enumerate::fold {width band} {
    set table [rules]
    set grid [dict get $table grid]
    lassign [dict get $table ${band}band] bottom top
    set steps [expr {round($width / $grid)}]
    set height [expr {round(($top - $bottom) / $grid)}]
    set count [expr {max(1, ($steps + $height - 1) / $height)}]
    set finger [format %g [expr {round(double($steps) / $count) * $grid}]]
    return [list $count $finger]
}

# least breaks over all orders and orientations
proc enumerate::count {fingers} {
    variable limit
    foreach finger $fingers {
        if {[llength $finger] != 2} {
            error "finger {$finger} is not a pair of nets"
        }
    }
    set total [llength $fingers]
    if {$total > $limit} {
        error "refused: $total fingers, limit $limit"
    }
    if {$total < 2} {
        return 0
    }
    set best $total
    set rest {}
    for {set i 0} {$i < $total} {incr i} {
        lappend rest $i
    }
    foreach i $rest {
        lassign [lindex $fingers $i] left right
        Extend $fingers [lsearch -all -inline -not -exact $rest $i] \
            0 0 $right $left best
    }
    return $best
}

# place the remaining fingers after a prefix
# The programme keeps two states, the least breaks so far with the last
# finger as given (right net $end0) or turned over (right net $end1).
# Orders that share a prefix share its state, so every order is still
# tried but each prefix is worked only once.
proc enumerate::Extend {fingers rest cost0 cost1 end0 end1 bestName} {
    upvar 1 $bestName best
    foreach i $rest {
        lassign [lindex $fingers $i] left right

        # join as given
        set after0 [expr {$cost0 + ($end0 ne $left)}]
        set after1 [expr {$cost1 + ($end1 ne $left)}]
        set next0 [expr {min($after0, $after1)}]

        # join turned over
        set after0 [expr {$cost0 + ($end0 ne $right)}]
        set after1 [expr {$cost1 + ($end1 ne $right)}]
        set next1 [expr {min($after0, $after1)}]

        # close a full order or go deeper
        if {[llength $rest] == 1} {
            set best [expr {min($best, $next0, $next1)}]
        } else {
            Extend $fingers [lsearch -all -inline -not -exact $rest $i] \
                $next0 $next1 $right $left best
        }
    }
}

# read one netlist
proc enumerate::Parse {path} {
    if {[catch {open $path r} fd]} {
        error "$path: cannot open"
    }
    set text [read $fd]
    close $fd

    # join continuation lines
    set statements {}
    set number 0
    set length [expr {max(1, [llength [split [string trimright $text \n] \n]])}]
    foreach line [split $text \n] {
        incr number
        set cut [string first \$ $line]
        if {$cut >= 0} {
            set line [string range $line 0 [expr {$cut - 1}]]
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "$path:$number: continuation with no line before it"
            }
            set last [lindex $statements end]
            lset statements end 1 "[lindex $last 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }

    # walk the statements
    set cell {}
    set state before
    set devices {}
    foreach statement $statements {
        lassign $statement number line
        set words [split [regsub -all {\s+} $line " "] " "]
        set head [string tolower [lindex $words 0]]
        switch -glob -- $head {
            .subckt {
                if {$state ne "before"} {
                    error "$path:$number: second .subckt, one is allowed"
                }
                if {[llength $words] < 2} {
                    error "$path:$number: .subckt without a name"
                }
                set cell [lindex $words 1]
                set opened $number
                set state inside
            }
            .ends {
                if {$state ne "inside"} {
                    error "$path:$number: .ends without .subckt"
                }
                set state after
            }
            .end {
                if {$state ne "after"} {
                    error "$path:$number: .end before .ends"
                }
                set state done
            }
            x* - m* {
                if {$state ne "inside"} {
                    error "$path:$number: device outside a subcircuit"
                }
                lappend devices [Device $path $number $words]
            }
            default {
                error "$path:$number: cannot parse: $line"
            }
        }
    }

    # check the subcircuit closed
    switch -- $state {
        before {
            error "$path:$length: no .subckt"
        }
        inside {
            error "$path:$opened: .subckt $cell has no .ends"
        }
    }
    return [list $cell $devices]
}

# read one device line
proc enumerate::Device {path number words} {
    variable models
    if {[llength $words] < 6} {
        error "$path:$number: device needs drain, gate, source, body and model"
    }
    lassign $words name drain gate source body model
    set kind [string tolower $model]
    if {![dict exists $models $kind]} {
        error "$path:$number: unknown model $model"
    }

    # read the parameters
    set values {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z]+)=(.+)$} $word -> key value]} {
            error "$path:$number: cannot parse $word"
        }
        set key [string tolower $key]
        if {$key ni {w l m}} {
            error "$path:$number: unknown parameter $key"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "$path:$number: $key=$value is not a positive number"
        }
        dict set values $key $value
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "$path:$number: device $name has no $key"
        }
    }
    if {[dict exists $values m] && [dict get $values m] != 1} {
        error "$path:$number: device $name has m=[dict get $values m], only 1 is taken"
    }
    return [list $name [dict get $models $kind] $drain $source [dict get $values w]]
}

# count both bands of one netlist
proc enumerate::file {path} {
    lassign [Parse $path] cell devices
    set rows {}
    foreach band {n p} {
        set fingers {}
        foreach device $devices {
            lassign $device name kind drain source width
            if {$kind ne $band} {
                continue
            }
            lassign [fold $width $band] count
            for {set i 0} {$i < $count} {incr i} {
                lappend fingers [list $drain $source]
            }
        }
        if {[catch {count $fingers} breaks]} {
            if {![string match "refused:*" $breaks]} {
                error $breaks
            }
            set breaks refused
        }
        lappend rows [list $cell $band [llength $fingers] $breaks]
    }
    return $rows
}

# run from the command line
proc enumerate::main {paths} {
    variable limit
    if {![llength $paths]} {
        puts stderr "usage: tclsh tools/enumerate.tcl FILE..."
        return 1
    }
    set status 0
    set rows {}
    foreach path $paths {
        if {[catch {file $path} found]} {
            puts stderr $found
            set status 1
            continue
        }
        lappend rows {*}$found
    }

    # print bands by cell
    foreach row [lsort -index 0 $rows] {
        lassign $row cell band fingers breaks
        if {$breaks eq "refused"} {
            puts "$cell $band refused: $fingers fingers, limit $limit"
            set status 1
        } else {
            puts "$cell $band fingers=$fingers breaks=$breaks"
        }
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [::file normalize [info script]]} {
    exit [enumerate::main $::argv]
}

#!/usr/bin/env tclsh
# bench runner

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable program ngspice

    # model section, VDD, temperature, and the GDI AND's low and high
    # levels of the level table in the architecture's Circuits section
    # The ff levels come from tests/cases/benches/gdi_and_levels.sp at ff
    # (1.377 and 2.436 V), a deck that reads the other corners' levels to
    # within 7 mV.
    variable corners {
        tt {section tt vdd 3.3 temp 25 and_low 1.33 and_high 2.16}
        ss {section ss vdd 3.0 temp 100 and_low 1.26 and_high 1.88}
        ff {section ff vdd 3.6 temp -40 and_low 1.38 and_high 2.44}
        sf {section sf vdd 3.3 temp 25 and_low 1.42 and_high 2.27}
        fs {section fs vdd 3.3 temp 25 and_low 1.23 and_high 2.04}
    }
}

# settings of one corner
proc bench::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name': the benches run at [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# fill the placeholders of a deck
proc bench::fill {text corner} {
    variable root
    set settings [corner $corner]
    if {[string match *@PDK_ROOT@* $text]} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set"
        }
        set text [string map [list @PDK_ROOT@ $::env(PDK_ROOT)] $text]
    }
    set map [list @ROOT@ $root @CORNER@ $corner]
    dict for {key value} $settings {
        lappend map @[string toupper $key]@ $value
    }
    set filled [string map $map $text]
    if {[regexp {@[A-Z_]+@} $filled placeholder]} {
        error "placeholder $placeholder has no value at corner $corner"
    }
    return $filled
}

# figure names that the deck prints
proc bench::expected {text} {
    set names {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string equal -nocase $line .control]} {
            set inside 1
        } elseif {[string equal -nocase $line .endc]} {
            set inside 0
        } elseif {$inside && [regexp {^print\s+(.*)$} $line -> list]} {
            foreach name $list {
                if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
                    error "print takes figure names only, not '$name'"
                }
                lappend names $name
            }
        }
    }
    if {![llength $names]} {
        error "the deck prints no figure"
    }
    return $names
}

# read the figures from the output of ngspice
proc bench::parse {text names} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {failed|^\s*error|aborted|timestep too small|not available} $line]} {
            error "ngspice reports: [string trim $line]"
        }
        if {![regexp {^([a-z][a-z0-9_]*) = (.*)$} $line -> name value]} continue
        if {$name ni $names} continue
        if {![regexp $number [string trim $value]]} {
            error "cannot parse line '$line'"
        }
        if {[dict exists $found $name]} {
            error "figure $name is printed twice"
        }
        dict set found $name [string trim $value]
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name is missing from the ngspice output"
        }
        lappend result $name [dict get $found $name]
    }
    return $result
}

# fill, run and read one deck at one corner
proc bench::run {deck corner} {
    variable root
    variable program
    if {![file readable $deck]} {
        error "cannot read deck $deck"
    }
    set fd [open $deck]
    set text [read $fd]
    close $fd
    set filled [fill $text $corner]
    set names [expected $filled]
    if {[auto_execok $program] eq ""} {
        error "$program is not on PATH"
    }

    # write the deck into a folder of its own
    set folder [file join $root build benches $corner [file rootname [file tail $deck]]]
    file mkdir $folder
    set name [file tail $deck]
    set fd [open [file join $folder $name] w]
    puts -nonewline $fd $filled
    close $fd

    # run ngspice there and keep its log
    set log [file join $folder [file rootname $name].log]
    set here [pwd]
    cd $folder
    set status [catch {exec $program -b $name >& $log} message]
    cd $here
    set fd [open $log]
    set output [read $fd]
    close $fd
    if {$status} {
        error "ngspice failed on $name at $corner (log $log): $message"
    }
    if {[catch {parse $output $names} figures]} {
        error "$name at $corner: $figures (log $log)"
    }
    return $figures
}

# print one corner and fail on a figure that does not pass
proc bench::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh benches/run_bench.tcl DECK CORNER"
        exit 2
    }
    lassign $arguments deck corner
    puts stderr "running [file tail $deck] at $corner"
    if {[catch {run $deck $corner} figures]} {
        puts stderr "error: $figures"
        exit 1
    }
    set failing {}
    foreach {name value} $figures {
        puts "$corner $name = $value"
        if {[string match *_pass $name] && $value != 1} {
            lappend failing $name
        }
    }
    if {[llength $failing]} {
        puts stderr "$corner: failing figures: [join $failing {, }]"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main $argv
}

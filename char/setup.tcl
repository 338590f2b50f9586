# characterisation settings

namespace eval char {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Liberty libraries: slew thresholds in % of VDD, input slews in ns
    # between those thresholds, and where a transition's energy comes from.
    # Sequential cells add the slews of their constraint tables, the least
    # length of each clock phase of a run in ns, and the constraint search:
    # its resolution and least first step in ns, its counts of trials
    # inside the bracket (twice the halvings of the widest cold bracket) and
    # of doublings, and the first step of each kind of warm start (a
    # table's first point, one point, a trend, inside the table), as
    # multiples of the least or shares of the step that the guess takes.
    # The GDI pair lies inside the swing of every GDI output at every
    # corner (doc/gdi_levels.md); a 20 to 80 % slew would never be reached.
    # Inputs that a GDI output may drive take gdi_slews, whose last entry
    # lies above the greatest GDI output transition at the rated load at
    # any corner, 2.02 ns at sf, times the ratio of the two threshold
    # spans (60 / 15), which is how OpenSTA converts it. Its middle entry
    # is that of the other tables, so the models read one point.
    variable libraries {
        ep_weave {
            slew {20 80}
            slews {0.05 0.1 0.2 0.4 0.8}
            gdi_slews {0.05 0.1 0.2 1.5 12.0}
            energy supplies
            settle 3.0
            constraint_slews {0.05 0.2 0.8}
            phase 4.0
            search {resolution 0.002 step 0.003 steps 24 doublings 8 first 16 single 4 trend 0.5 inside 0.125}
        }
        ep_weave_gdi {
            slew {45 60}
            slews {0.02 0.05 0.1 0.4 1.2}
            energy all
            settle 3.0
        }
    }

    # loads as shares of the rated load of a cell
    variable load_shares {0.05 0.125 0.25 0.5 1.0}

    # cells: library, function of each output, rated load in pF, and
    # inputs that are driven as the complement of another input. A
    # sequential cell names its kind (ff or latch), its clock, its next
    # state or data input, and an input that may change only while the
    # clock is low (window). Inputs that a GDI output may drive are listed
    # as gdi_inputs.
    variable cells {
        ep_gdi_and2 {library ep_weave_gdi functions {Y "A & B"} rated 0.02}
        ep_gdi_mux2a {library ep_weave_gdi functions {Y "(S & A1) | (!S & A0)"} rated 0.02 complements {S_N S}}
        ep_gdi_mux2 {library ep_weave_gdi functions {Y "(S & A1) | (!S & A0)"} rated 0.02}
        ep_tspc_dff {library ep_weave kind ff clock CLK next_state "D" functions {Q IQ Q_N IQN} rated 0.02 gdi_inputs D}
        ep_tspc_dffe {library ep_weave kind ff clock CLK next_state "D | !E" functions {Q IQ Q_N IQN} rated 0.02 window E gdi_inputs D}
        ep_tspc_latch {library ep_weave kind latch clock CLK data_in D functions {Q_N IQN} rated 0.02 gdi_inputs D}
        ep_fill_1 {library ep_weave}
        ep_fill_2 {library ep_weave}
        ep_fill_4 {library ep_weave}
    }

    # files that state the corners
    variable corner_files {signoff/ep_weave.limits.toml signoff/ep_weave_corners.toml}
}

# text of a file
proc char::slurp {path {what "the file"}} {
    if {![file readable $path]} {
        error "cannot read $what $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# write a file, making its folder
proc char::spill {path text} {
    file mkdir [file dirname $path]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# read the results of one cell
proc char::read_results {corner cell} {
    variable root
    set path [file join $root build char $corner $cell.dict]
    if {![file readable $path]} {
        error "no results for $cell at $corner ($path); run tclsh char/characterise.tcl $cell $corner"
    }
    set results [slurp $path "the results"]
    if {[catch {dict size $results}] || ![dict exists $results cell]} {
        error "$path is not a result file"
    }
    return $results
}

# settings of one cell
proc char::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "cell $name is not in the characterisation table (char/setup.tcl)"
    }
    set settings [dict merge {kind combinational functions {} rated 0 complements {} gdi_inputs {}} [dict get $cells $name]]
    dict set settings name $name
    return $settings
}

# settings of one library
proc char::library {name} {
    variable libraries
    if {![dict exists $libraries $name]} {
        error "library $name is not in the characterisation table"
    }
    return [dict get $libraries $name]
}

# cells of one library, in table order
proc char::library_cells {name} {
    variable cells
    library $name
    set found {}
    dict for {cell settings} $cells {
        if {[dict get $settings library] eq $name} {
            lappend found $cell
        }
    }
    return $found
}

# read the [[corner]] tables of a TOML file
proc char::read_corners {path} {
    set text [slurp $path "the corner file"]
    set corners {}
    set inside 0
    set current {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {[string trim [regsub {#.*$} $line ""]] eq "\[\[corner\]\]"}]
            set current {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }

        # a string ends at its closing quote, anything else at a comment
        if {[string index $value 0] eq "\""} {
            if {![regexp {^"([^"]*)"\s*(#.*)?$} $value -> value]} {
                error "$path:$number: cannot read the string in '$line'"
            }
        } else {
            set value [string trim [regsub {#.*$} $value ""]]
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners $current
    }
    return $corners
}

# process, supply and temperature of one corner
proc char::corner {name} {
    variable root
    variable corner_files
    foreach path $corner_files {
        foreach entry [read_corners [file join $root $path]] {
            if {[dict exists $entry name] && [dict get $entry name] eq $name} {
                foreach key {process vdd temp} {
                    if {![dict exists $entry $key]} {
                        error "corner $name in $path has no $key"
                    }
                    if {$key ne "process" && ![string is double -strict [dict get $entry $key]]} {
                        error "corner $name in $path: $key is not a number"
                    }
                }
                return [dict filter $entry key name process vdd temp]
            }
        }
    }
    error "unknown corner '$name': no \[\[corner\]\] of that name in [join $corner_files {, }]"
}

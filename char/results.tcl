# characterisation results

namespace eval char {}

# read measured values from ngspice output; a measurement that ngspice
# reports as failed is kept as failed, never as a number
proc char::read_output {text} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set values {}
    set failed {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*meas\s+tran\s+(\S+)\s.*failed} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*)\s+=\s+(\S+)(\s|$)} $line -> name value]} continue
        if {![regexp {^[dsefql][0-9]+(_[a-z0-9_]+)?$} $name]} continue
        if {![regexp $number $value]} {
            error "cannot read the value of $name in '[string trim $line]'"
        }
        if {[dict exists $values $name] && [dict get $values $name] != $value} {
            error "$name is printed twice with different values"
        }
        dict set values $name $value
    }
    return [dict create values $values failed $failed]
}

# words for a job, used in every message about it
proc char::describe {cell corner job} {
    set kind [dict get $job kind]
    switch -- $kind {
        arc {
            set side [condition [dict get $job side]]
            if {$side eq ""} {set side "no side pin"}
            return "$cell at $corner, arc [dict get $job pin] to [dict get $job output] ([dict get $job pin] [dict get $job edge], $side) at slew [dict get $job slew] ns and load [format %g [expr {[dict get $job load] * 1000}]] fF"
        }
        cap {
            return "$cell at $corner, capacitance of [dict get $job pin] ([dict get $job pin] [dict get $job edge], [condition [dict get $job side]])"
        }
        leak {
            return "$cell at $corner, leakage in state [condition [dict get $job state]]"
        }
    }
    error "unknown job kind $kind"
}

# one measured value of a job, or an error that names the arc
proc char::value {measured name cell corner job} {
    set name [string tolower $name]
    if {$name in [dict get $measured failed]} {
        error "[describe $cell $corner $job]: measurement $name failed (the waveform never crossed its threshold)"
    }
    if {![dict exists $measured values $name]} {
        error "[describe $cell $corner $job]: measurement $name is missing from the ngspice output"
    }
    return [dict get $measured values $name]
}

# greatest of several tables, point by point
proc char::worst {tables} {
    if {![llength $tables]} {
        error "no table to pick the worst from"
    }
    set result [lindex $tables 0]
    set rows [llength $result]
    set columns [llength [lindex $result 0]]
    foreach table $tables {
        if {[llength $table] != $rows} {
            error "tables of unequal shape"
        }
        foreach row $table {
            if {[llength $row] != $columns} {
                error "tables of unequal shape"
            }
        }
    }
    foreach table [lrange $tables 1 end] {
        for {set i 0} {$i < $rows} {incr i} {
            for {set j 0} {$j < $columns} {incr j} {
                set value [lindex $table $i $j]
                if {$value > [lindex $result $i $j]} {
                    lset result $i $j $value
                }
            }
        }
    }
    return $result
}

# worst table of several side states, each a dict of {i j} -> value
proc char::worst_table {sides rows columns what} {
    set tables {}
    dict for {side values} $sides {
        set table {}
        for {set i 0} {$i < $rows} {incr i} {
            set row {}
            for {set j 0} {$j < $columns} {incr j} {
                if {![dict exists $values [list $i $j]]} {
                    error "$what, $side) has no point at slew index $i, load index $j"
                }
                lappend row [dict get $values [list $i $j]]
            }
            lappend table $row
        }
        lappend tables $table
    }
    return [worst $tables]
}

# energy of a transition that the library states, in J
#   all: every source, less what a power tool adds itself, which is
#        half C V^2 for the load and for each switching input pin
#   supplies: the supply alone, less the load's C V^2 where it charges it
proc char::internal_energy {mode drawn leakage vdd load out_edge switching} {
    switch -- $mode {
        all {
            set added [expr {0.5 * $load * $vdd * $vdd}]
            foreach capacitance $switching {
                set added [expr {$added + 0.5 * $capacitance * $vdd * $vdd}]
            }
        }
        supplies {
            set added [expr {$out_edge eq "rise" ? $load * $vdd * $vdd : 0.0}]
        }
        default {
            error "unknown energy mode '$mode'"
        }
    }
    return [expr {$drawn - $leakage - $added}]
}

# results of one cell at one corner from its jobs and the ngspice output
proc char::collect {cell corner jobs text} {
    variable start
    set settings [char::cell $cell]
    set library [library [dict get $settings library]]
    set conditions [char::corner $corner]
    set vdd [dict get $conditions vdd]
    set pins [pins $cell]
    set complements [dict get $settings complements]
    set measured [read_output $text]

    # leakage of every state, W
    set leakage {}
    set number 0
    foreach job $jobs {
        if {[dict get $job kind] eq "leak"} {
            dict set leakage [condition [dict get $job state]] [value $measured l$number $cell $corner $job]
        }
        incr number
    }

    # pin capacitance, the greatest charge over swing of any state, F
    set capacitance {}
    set number 0
    foreach job $jobs {
        if {[dict get $job kind] eq "cap"} {
            set pin [dict get $job pin]
            set moved [list $pin]
            dict for {follower leader} $complements {
                if {$leader eq $pin} {lappend moved $follower}
            }
            foreach input $moved {
                set charge [value $measured q${number}_$input $cell $corner $job]
                set value [expr {abs($charge) / $vdd}]
                if {![dict exists $capacitance $input] || $value > [lindex [dict get $capacitance $input] 0]} {
                    dict set capacitance $input [list $value [condition [dict get $job side]] "$pin [dict get $job edge]"]
                }
            }
        }
        incr number
    }
    foreach pin [dict get $pins inputs] {
        if {![dict exists $capacitance $pin]} {
            error "$cell at $corner: no capacitance was measured for $pin"
        }
    }

    # timing and energy of every arc at every point
    lassign [grid $cell] slews loads
    set points {}
    set levels {}
    set number 0
    foreach job $jobs {
        if {[dict get $job kind] ne "arc"} {
            incr number
            continue
        }
        set output [dict get $job output]
        set key [list $output [dict get $job pin] [dict get $job sense]]
        set edge [dict get $job out_edge]
        set side [list [dict get $job edge] [condition [dict get $job side]]]
        set point [list [dict get $job i] [dict get $job j]]
        set load [expr {[dict get $job load] * 1e-12}]

        # leakage over the window, before and after the input's midpoint
        set ramp [expr {[ramp [dict get $job slew] [dict get $library slew]] * 1e-9}]
        set stop [expr {$start * 1e-9 + $ramp + [dict get $library settle] * 1e-9}]
        set middle [expr {$start * 1e-9 + $ramp / 2}]
        set before [dict get $leakage [condition [dict get $job from]]]
        set after [dict get $leakage [condition [dict get $job to]]]
        set leak_energy [expr {$before * $middle + $after * ($stop - $middle)}]

        # capacitance of the inputs that switch
        set switching {}
        dict for {pin level} [dict get $job from] {
            if {$level != [dict get $job to $pin]} {
                lappend switching [lindex [dict get $capacitance $pin] 0]
            }
        }

        set delay [value $measured d$number $cell $corner $job]
        set slew [value $measured s$number $cell $corner $job]
        set drawn [value $measured e$number $cell $corner $job]
        set final [value $measured f$number $cell $corner $job]
        set energy [internal_energy [dict get $library energy] $drawn $leak_energy $vdd $load $edge $switching]
        dict set points $key $edge delay $side $point [expr {$delay * 1e9}]
        dict set points $key $edge slew $side $point [expr {$slew * 1e9}]
        dict set points $key $edge energy $side $point [expr {$energy * 1e12}]
        dict set points $key $edge drawn $side $point [expr {$drawn * 1e12}]

        # lowest high level and highest low level that an edge reached
        set share [expr {$final / $vdd}]
        if {$edge eq "rise"} {
            if {![dict exists $levels $output high] || $share < [dict get $levels $output high]} {
                dict set levels $output high $share
            }
        } elseif {![dict exists $levels $output low] || $share > [dict get $levels $output low]} {
            dict set levels $output low $share
        }
        incr number
    }

    # tables of the worst side state at each point
    set arcs {}
    dict for {key edges} $points {
        lassign $key output pin sense
        set arc [dict create output $output pin $pin sense $sense slews $slews loads $loads]
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                error "$cell at $corner: arc $pin to $output has no $edge transition"
            }
            foreach {name attribute} [list delay cell_$edge slew ${edge}_transition energy ${edge}_power drawn ${edge}_drawn] {
                dict set arc $attribute [worst_table [dict get $edges $edge $name] [llength $slews] [llength $loads] \
                    "$cell at $corner: arc $pin to $output ($edge"]
            }
        }
        lappend arcs $arc
    }

    # pin, leakage and level figures in Liberty units: pF, nW
    set pin_figures {}
    foreach pin [dict get $pins inputs] {
        lassign [dict get $capacitance $pin] value state edge
        dict set pin_figures $pin [dict create capacitance [expr {$value * 1e12}] state $state edge $edge]
    }
    set states {}
    set total 0.0
    dict for {when value} $leakage {
        lappend states $when [expr {$value * 1e9}]
        set total [expr {$total + $value * 1e9}]
    }
    return [dict create cell $cell corner $corner library [dict get $settings library] \
        vdd $vdd temp [dict get $conditions temp] process [dict get $conditions process] \
        ports [dict get $pins ports] inputs [dict get $pins inputs] outputs [dict get $pins outputs] \
        power [dict get $pins power] ground [dict get $pins ground] \
        functions [dict get $settings functions] rated [dict get $settings rated] complements $complements \
        capacitance $pin_figures leakage $states cell_leakage [expr {[llength $states] ? $total / ([llength $states] / 2) : 0.0}] \
        arcs $arcs levels $levels]
}

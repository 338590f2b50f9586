# characterisation decks

namespace eval char {
    # start of every input edge, in ns
    variable start 0.1
}

# the kit's combined device models
proc char::models {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        error "cannot read the kit's combined models $models"
    }
    return $models
}

# ports of the subcircuit of an extracted netlist
proc char::ports {cell path} {
    set text [slurp $path "the extracted netlist of $cell,"]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            if {$name ne $cell} {
                error "$path holds subcircuit $name, not $cell"
            }
            return $ports
        }
    }
    error "$path has no .subckt line"
}

# pin directions from the *.PININFO line of a cell netlist
proc char::directions {cell path} {
    set text [slurp $path "the netlist of $cell,"]
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\*\.pininfo\s+(.*)$} [string trim $line] -> info]} continue
        foreach item $info {
            if {![regexp {^([^:]+):([IOBPG])$} $item -> pin direction]} {
                error "$path: cannot read the pin direction '$item'"
            }
            dict set found $pin $direction
        }
    }
    if {![dict size $found]} {
        error "$path has no *.PININFO line"
    }
    return $found
}

# pins of a cell by kind, in port order
proc char::pins {cell} {
    variable root
    set ports [ports $cell [file join $root build extracted $cell.spice]]
    set directions [directions $cell [file join $root cells $cell.spice]]
    set pins {ports {} inputs {} outputs {} power {} ground {}}
    foreach port $ports {
        if {![dict exists $directions $port]} {
            error "port $port of $cell has no direction in cells/$cell.spice"
        }
        dict lappend pins ports $port
        switch -- [dict get $directions $port] {
            I {dict lappend pins inputs $port}
            O {dict lappend pins outputs $port}
            P {dict lappend pins power $port}
            G {dict lappend pins ground $port}
            default {error "port $port of $cell is bidirectional, which the characteriser does not handle"}
        }
    }
    if {[llength [dict get $pins power]] != 1 || [llength [dict get $pins ground]] != 1} {
        error "$cell needs exactly one power and one ground pin"
    }
    return $pins
}

# ramp time of an input slew between the library's thresholds
proc char::ramp {slew thresholds} {
    lassign $thresholds low high
    return [expr {$slew / (($high - $low) / 100.0)}]
}

# input slews in ns and loads in pF of a cell's tables
proc char::grid {cell} {
    variable load_shares
    set settings [char::cell $cell]
    set slews [dict get [library [dict get $settings library]] slews]
    set rated [dict get $settings rated]
    return [list $slews [lmap share $load_shares {expr {$share * $rated}}]]
}

# simulations of one cell at one corner
proc char::jobs {cell} {
    set settings [char::cell $cell]
    set pins [pins $cell]
    set inputs [dict get $pins inputs]
    set complements [dict get $settings complements]
    lassign [grid $cell] slews loads
    set rated [dict get $settings rated]
    foreach output [dict get $pins outputs] {
        if {![dict exists $settings functions $output]} {
            error "output $output of $cell has no function in the characterisation table"
        }
    }
    if {[llength [dict get $pins outputs]] && $rated <= 0} {
        error "$cell has outputs and no rated load"
    }

    set jobs {}

    # timing arcs: every sensitising side state, both edges, every point
    dict for {output function} [dict get $settings functions] {
        if {$output ni [dict get $pins outputs]} {
            error "$cell has a function for $output, which is not an output"
        }
        foreach arc [arcs $function $inputs $complements] {
            set pin [dict get $arc pin]
            foreach entry [dict get $arc sides] {
                lassign $entry side rising_edge
                foreach edge {rise fall} {
                    set out_edge [expr {$edge eq "rise" ? $rising_edge : ($rising_edge eq "rise" ? "fall" : "rise")}]
                    set from [complete [dict merge $side [list $pin [expr {$edge eq "fall"}]]] $complements]
                    set to [complete [dict merge $side [list $pin [expr {$edge eq "rise"}]]] $complements]
                    for {set i 0} {$i < [llength $slews]} {incr i} {
                        for {set j 0} {$j < [llength $loads]} {incr j} {
                            lappend jobs [dict create kind arc pin $pin output $output \
                                sense [dict get $arc sense] side $side edge $edge out_edge $out_edge \
                                from $from to $to slew [lindex $slews $i] load [lindex $loads $j] \
                                least [lindex $loads 0] i $i j $j]
                        }
                    }
                }
            }
        }
    }

    # pin capacitance: every state of the other pins, both edges,
    # the least slew and the least load
    set free [free_inputs $inputs $complements]
    foreach pin $free {
        set others [lsearch -all -inline -not -exact $free $pin]
        foreach side [assignments $others] {
            foreach edge {rise fall} {
                set from [complete [dict merge $side [list $pin [expr {$edge eq "fall"}]]] $complements]
                set to [complete [dict merge $side [list $pin [expr {$edge eq "rise"}]]] $complements]
                lappend jobs [dict create kind cap pin $pin side $side edge $edge \
                    from $from to $to slew [lindex $slews 0] load [lindex $loads 0] least [lindex $loads 0]]
            }
        }
    }

    # leakage of every legal state
    foreach state [states $inputs $complements] {
        lappend jobs [dict create kind leak state $state]
    }
    return $jobs
}

# number in SPICE form
proc char::spice {value} {
    return [format %.6g $value]
}

# Power of an arc run: the supplies', and where the library counts every
# source, each input's current at the rail on which its driver ends the
# edge. A real driver draws a rising input's charge from its own supply
# at VDD and sinks a falling one to ground, so an ideal source's return
# of stored energy on the falling edge is not counted.
proc char::input_power {drawn library job inputs vdd} {
    if {[dict get $library energy] ne "all"} {
        return $drawn
    }
    set power $drawn
    foreach pin $inputs {
        set level [expr {[dict exists $job to $pin] ? [dict get $job to $pin] : [dict get $job from $pin]}]
        append power " - [spice [expr {$level * $vdd}]]*i(v$pin)"
    }
    return $power
}

# one deck that runs every job of a cell at one corner
proc char::deck {cell corner jobs} {
    variable root
    variable start
    set settings [char::cell $cell]
    set library [library [dict get $settings library]]
    set conditions [char::corner $corner]
    set pins [pins $cell]
    set vdd [dict get $conditions vdd]
    set power [dict get $pins power]
    set ground [dict get $pins ground]
    set inputs [dict get $pins inputs]
    set outputs [dict get $pins outputs]
    lassign [dict get $library slew] low high
    set middle [expr {0.5 * $vdd}]
    set models [models]

    # models, netlist and fixture
    set lines [list "* $cell characterisation at $corner"]
    lappend lines ".lib \"$models\" [dict get $conditions process]"
    lappend lines ".include \"[file join $root build extracted $cell.spice]\""
    lappend lines ".temp [dict get $conditions temp]"
    lappend lines ".option klu method=gear reltol=1e-4"
    set parameters [list vdd=$vdd t0=${start}n ramp=1n]
    foreach pin $inputs {
        lappend parameters ${pin}_from=0 ${pin}_to=0
    }
    foreach pin $outputs {
        lappend parameters cl_$pin=1f
    }
    lappend lines ".param [join $parameters { }]"
    lappend lines "v$power $power 0 {vdd}" "v$ground $ground 0 0"
    foreach pin $inputs {
        lappend lines "v$pin $pin 0 pwl(0 {${pin}_from} {t0} {${pin}_from} {t0+ramp} {${pin}_to})"
    }
    foreach pin $outputs {
        lappend lines "cl_$pin $pin 0 {cl_$pin}"
    }
    lappend lines "xdut [dict get $pins ports] $cell"

    # power drawn from the supplies
    set drawn "-(v($power)*i(v$power))"
    set all "-([join [concat [list v($power)*i(v$power)] [lmap pin $inputs {string cat v($pin)*i(v$pin)}]] { + }])"

    lappend lines .control
    set number 0
    set leakage_started 0
    foreach job $jobs {
        set kind [dict get $job kind]
        if {$kind eq "leak"} {
            if {!$leakage_started} {
                # leakage with a conductance to ground far below the cell's own
                lappend lines "option gmin=1e-15"
                set leakage_started 1
            }
            dict for {pin value} [dict get $job state] {
                set level [spice [expr {$value * $vdd}]]
                lappend lines "alterparam ${pin}_from=$level" "alterparam ${pin}_to=$level"
            }
            lappend lines reset op "let l$number = $all" "print l$number" "destroy all"
            incr number
            continue
        }

        # levels before and after the edge
        set ramp [ramp [dict get $job slew] [dict get $library slew]]
        dict for {pin value} [dict get $job from] {
            lappend lines "alterparam ${pin}_from=[spice [expr {$value * $vdd}]]"
        }
        dict for {pin value} [dict get $job to] {
            lappend lines "alterparam ${pin}_to=[spice [expr {$value * $vdd}]]"
        }
        lappend lines "alterparam ramp=[spice $ramp]n"
        foreach pin $outputs {
            set load [dict get $job least]
            if {$kind eq "arc" && $pin eq [dict get $job output]} {
                set load [dict get $job load]
            }
            lappend lines "alterparam cl_$pin=[spice [expr {$load * 1000}]]f"
        }
        set stop [expr {$start + $ramp + [dict get $library settle]}]
        set step [expr {min($ramp / 20.0, 0.005)}]
        lappend lines reset "tran [spice $step]n [spice $stop]n 0 [spice $step]n"

        if {$kind eq "arc"} {
            set pin [dict get $job pin]
            set output [dict get $job output]
            set in_edge [dict get $job edge]
            set out_edge [dict get $job out_edge]
            if {$out_edge eq "rise"} {
                set first [expr {$low / 100.0 * $vdd}]
                set second [expr {$high / 100.0 * $vdd}]
            } else {
                set first [expr {$high / 100.0 * $vdd}]
                set second [expr {$low / 100.0 * $vdd}]
            }
            lappend lines "meas tran d$number trig v($pin) val=[spice $middle] $in_edge=1 targ v($output) val=[spice $middle] $out_edge=1"
            lappend lines "meas tran s$number trig v($output) val=[spice $first] $out_edge=1 targ v($output) val=[spice $second] $out_edge=1"
            lappend lines "let p$number = [input_power $drawn $library $job $inputs $vdd]"
            lappend lines "meas tran e$number integ p$number from=0 to=[spice $stop]n"
            lappend lines "meas tran f$number find v($output) at=[spice [expr {$stop - $step}]]n"
        } else {
            foreach pin $inputs {
                lappend lines "meas tran q${number}_$pin integ i(v$pin) from=0 to=[spice $stop]n"
            }
        }
        lappend lines "destroy all"
        incr number
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

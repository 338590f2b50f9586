#!/usr/bin/env tclsh
# dynamic hold of the TSPC cells

package require sha256

set here [file dirname [file normalize [info script]]]
source [file join $here setup.tcl]
source [file join $here deck.tcl]

namespace eval char {
    variable hold_report [file join $root doc dynamic_hold.md]

    # cells: the output read, whether it shows the complement of the
    # stored value, inputs tied high, and whether the cell passes D while
    # CLK is low instead of holding it
    variable hold_cells {
        ep_tspc_dff {output Q inverted 0 tied {} transparent 0}
        ep_tspc_dffe {output Q inverted 0 tied {E} transparent 0}
        ep_tspc_latch {output Q_N inverted 1 tied {} transparent 1}
    }
    variable hold_processes {tt ss ff sf fs}
    variable hold_phases {low high}

    # conditions and stimulus, times in ns
    # The output counts as lost when it leaves the share of VDD next to
    # its rail. It is watched from settle ns after the last CLK edge,
    # because the capturing edge itself makes Q of ep_tspc_dffe glitch
    # just past that share, and the latch's output switches when CLK falls.
    # Each case runs twice: up to near with steps of at most near_step,
    # then up to longest with steps of at most step. A hold that ends
    # within a few us comes out up to 15 % short with 100 ns steps, and
    # 0.01 ns steps over 10 ms would take hours.
    variable hold_setup {
        vdd 3.6 temp 100 period 5.0 edge 0.1 cycles 3 move 0.3
        near 2000.0 near_step 0.01 longest 1.0e7 step 100.0
        settle 2.0 share 0.1
    }
    variable hold_runs {near far}
    variable hold_workers 3
    variable hold_program ngspice
    variable hold_folder [file join $root build hold]

    # note of a run that ended with the value still held
    variable hold_note "held at the longest phase tried"
}

# one setting of the hold runs
proc char::hold_setting {name} {
    variable hold_setup
    return [dict get $hold_setup $name]
}

# words for one case, used in every message about it
proc char::hold_describe {case} {
    return "[dict get $case cell] at [dict get $case process], CLK [dict get $case phase], stored value [dict get $case value], D at [dict get $case data]"
}

# the cases of one cell at one process, in deck order: each phase and
# stored value with D moved after the storing edge, then with D kept at
# the stored value where the first leaves D at the other value
proc char::hold_cases {cell process} {
    variable hold_cells
    variable hold_phases
    if {![dict exists $hold_cells $cell]} {
        error "cell $cell has no hold settings (char/hold.tcl)"
    }
    set settings [dict get $hold_cells $cell]
    set period [hold_setting period]
    set edge [hold_setting edge]
    set rise [expr {$period / 2.0 + ([hold_setting cycles] - 1) * $period}]
    set cases {}
    set index 0
    foreach kept {0 1} {
        foreach phase $hold_phases {
            foreach value {0 1} {
                # The latch passes D while CLK is low, so its value in that
                # phase is the one D moves to, which it passes when CLK falls.
                # D is then at the stored value, so no second case keeps it.
                set switches [expr {$phase eq "low" && [dict get $settings transparent]}]
                if {$kept && $switches} continue
                set from [expr {$switches ? !$value : $value}]
                set to [expr {$kept || $switches ? $value : !$value}]
                set rail [expr {[dict get $settings inverted] ? !$value : $value}]

                # stop the clock after the last rise or the next fall
                if {$phase eq "high"} {
                    set fall {}
                    set start [expr {$rise + $edge / 2.0}]
                } else {
                    set fall [expr {$rise + $period / 2.0}]
                    set start [expr {$fall + $edge / 2.0}]
                }

                # D's edge starts move ns after CLK's, so their midpoints
                # are move ns apart
                lappend cases [dict create cell $cell process $process phase $phase value $value index $index \
                    output [dict get $settings output] rail $rail from $from to $to data $to \
                    rise $rise fall $fall move [expr {$rise + [hold_setting move]}] \
                    start $start watch [expr {$start + [hold_setting settle]}] switches $switches \
                    near [expr {$start + [hold_setting near]}] far [expr {$start + [hold_setting longest]}]]
                incr index
            }
        }
    }
    return $cases
}

# number in SPICE form, from ns
proc char::hold_ns {value} {
    return [format %.12gn $value]
}

# clock: full cycles, then a rise, then a fall at tfall
proc char::hold_clock {} {
    set period [hold_setting period]
    set edge [hold_setting edge]
    set points [list 0 0]
    for {set k 0} {$k < [hold_setting cycles]} {incr k} {
        set rise [expr {$period / 2.0 + $k * $period}]
        lappend points [hold_ns $rise] 0 [hold_ns [expr {$rise + $edge}]] "{vdd}"
        if {$k < [hold_setting cycles] - 1} {
            set fall [expr {$rise + $period / 2.0}]
            lappend points [hold_ns $fall] "{vdd}" [hold_ns [expr {$fall + $edge}]] 0
        }
    }
    lappend points "{tfall}" "{vdd}" "{tfall+[hold_ns $edge]}" 0
    return "pwl([join $points { }])"
}

# deck of every case of one cell at one process
proc char::hold_deck {cell process} {
    variable root
    variable hold_cells
    set netlist [file join $root build extracted $cell.spice]
    set ports [ports $cell $netlist]
    set vdd [hold_setting vdd]
    set edge [hold_setting edge]
    set share [hold_setting share]
    set models [models]
    set settings [dict get $hold_cells $cell]
    set output [dict get $settings output]
    foreach pin [list CLK D VDD VSS $output {*}[dict get $settings tied]] {
        if {$pin ni $ports} {
            error "$cell has no port $pin in $netlist"
        }
    }

    # models, netlist and supplies
    set lines [list "* $cell dynamic hold at $process"]
    lappend lines ".lib \"$models\" $process"
    lappend lines ".include \"$netlist\""
    lappend lines ".temp [hold_setting temp]"
    lappend lines ".option klu method=gear reltol=1e-4"

    # The leakage that the hold depends on is of the order of 1 pA, so
    # the default gmin of 1 pS across every junction would distort it.
    lappend lines ".option gmin=1e-15"
    lappend lines ".param vdd=$vdd dfrom=0 dto=0 tmove=1n tfall=1"
    lappend lines "vvdd VDD 0 {vdd}" "vvss VSS 0 0"
    foreach pin [dict get $settings tied] {
        lappend lines "v$pin $pin 0 {vdd}"
    }
    lappend lines "vclk CLK 0 [hold_clock]"
    lappend lines "vd D 0 pwl(0 {dfrom} {tmove} {dfrom} {tmove+[hold_ns $edge]} {dto})"
    lappend lines "xdut $ports $cell"

    # two transients a case
    # A clock that stays high falls only after the end of the run.
    lappend lines .control
    foreach case [hold_cases $cell $process] {
        set n [dict get $case index]
        set watch [hold_ns [dict get $case watch]]
        set start [hold_ns [dict get $case start]]
        set fall [dict get $case fall]
        if {$fall eq ""} {
            set fall [expr {[dict get $case far] + 1.0}]
        }

        # level and direction in which the output leaves its rail
        if {[dict get $case rail]} {
            set level [format %.6g [expr {(1 - $share) * $vdd}]]
            set extreme min
            set away fall
        } else {
            set level [format %.6g [expr {$share * $vdd}]]
            set extreme max
            set away rise
        }

        # run near and far, then measure
        foreach run {near far} step [list [hold_setting near_step] [hold_setting step]] {
            set stop [hold_ns [dict get $case $run]]
            set name $run$n
            lappend lines "echo \"hold case $n $run\""
            lappend lines "alterparam dfrom=[expr {[dict get $case from] * $vdd}]" "alterparam dto=[expr {[dict get $case to] * $vdd}]"
            lappend lines "alterparam tmove=[hold_ns [dict get $case move]]" "alterparam tfall=[hold_ns $fall]"
            lappend lines reset
            lappend lines "tran [hold_ns [expr {$edge / 10.0}]] $stop 0 [hold_ns $step]"
            lappend lines "meas tran ${name}_at find v($output) at=$watch"
            lappend lines "meas tran ${name}_edge $extreme v($output) from=$start to=$watch"
            lappend lines "meas tran ${name}_worst $extreme v($output) from=$watch to=$stop"
            lappend lines "meas tran ${name}_leave when v($output)=$level $away=1 td=$watch"
            lappend lines "let ${name}_end = time\[length(time) - 1\]" "print ${name}_end"
            lappend lines "destroy all"
        }
    }
    lappend lines "echo \"hold done\"" .endc .end
    return "[join $lines \n]\n"
}

# split an ngspice log into the parts of its cases and runs
proc char::hold_segments {text cell process count} {
    variable hold_runs
    set parts {}
    set current preamble
    foreach line [split $text \n] {
        if {[regexp {^hold case ([0-9]+) ([a-z]+)$} $line -> index run]} {
            set current [list $index $run]
            dict set parts $current {}
            continue
        }
        if {$line eq "hold done"} {
            set current done
            dict set parts done {}
            continue
        }
        dict append parts $current "$line\n"
    }
    if {[dict exists $parts preamble]} {
        foreach line [split [dict get $parts preamble] \n] {
            if {[regexp -nocase {error|fatal|aborted} $line]} {
                error "$cell at $process: ngspice reports '[string trim $line]' before the first case"
            }
        }
    }
    for {set index 0} {$index < $count} {incr index} {
        foreach run $hold_runs {
            if {![dict exists $parts [list $index $run]]} {
                error "$cell at $process: the ngspice log has no $run run of case $index"
            }
        }
    }
    if {![dict exists $parts done]} {
        error "$cell at $process: ngspice stopped before the end of its deck"
    }
    return $parts
}

# what one run of a case shows: whether and when the output left its rail
# A leave measurement that fails means that the output stayed on its rail
# only when the run reached its end and its worst level agrees. Anything
# else missing or unreadable is an error.
proc char::hold_reading {text case run} {
    set what "[hold_describe $case], $run run"
    set name $run[dict get $case index]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set values {}
    set failed {}

    # read values, failed measurements and errors
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^meas\s+tran\s+(\S+)\s.*failed!?$} $line -> measured] ||
            [regexp -nocase {^error:\s+measure\s+(\S+)\s} $line -> measured]} {
            lappend failed [string tolower $measured]
            continue
        }
        if {[regexp -nocase {error|fatal|aborted|too small|singular|no such|not available} $line]} {
            error "$what: ngspice reports '$line'"
        }
        if {![regexp {^((near|far)[0-9]+_[a-z]+)\s+=\s+(\S+)} $line -> measured - value]} continue
        if {![string match ${name}_* $measured]} {
            error "$what: the log of this run holds $measured of another"
        }
        if {![regexp $number $value]} {
            error "$what: cannot read the value of $measured in '$line'"
        }
        if {[dict exists $values $measured] && [dict get $values $measured] != $value} {
            error "$what: $measured is printed twice with different values"
        }
        dict set values $measured $value
    }

    # values that must be there
    foreach key {at edge end} {
        if {"${name}_$key" in $failed} {
            error "$what: measurement ${name}_$key failed"
        }
        if {![dict exists $values ${name}_$key]} {
            error "$what: measurement ${name}_$key is missing from the ngspice output"
        }
    }

    # check the output at the start of the watch
    set vdd [hold_setting vdd]
    set band [expr {[hold_setting share] * $vdd}]
    set rail [expr {[dict get $case rail] * $vdd}]
    set at [dict get $values ${name}_at]
    if {abs($at - $rail) > $band} {
        error "$what: the output was at $at V when the watch began, not within $band V of its rail at $rail V"
    }

    # check that the run reached its end
    set stop [expr {[dict get $case $run] * 1e-9}]
    set end [dict get $values ${name}_end]
    if {$end < $stop * (1 - 1e-6)} {
        error "$what: the run ended at $end s, before its end at $stop s"
    }

    # the time the output left its rail
    set start [dict get $case start]
    set edge [dict get $values ${name}_edge]
    set leave ${name}_leave
    if {[dict exists $values $leave]} {
        if {$leave in $failed} {
            error "$what: measurement $leave is printed and reported failed"
        }
        set held [expr {[dict get $values $leave] * 1e9 - $start}]
        if {$held < [dict get $case watch] - $start || $held > [dict get $case $run] - $start} {
            error "$what: the output left its rail at [dict get $values $leave] s, outside the watch"
        }
        return [dict create left 1 ns $held edge $edge]
    }
    if {$leave ni $failed} {
        error "$what: measurement $leave is missing from the ngspice output"
    }

    # a failed leave means never left only if the worst level agrees
    set worst ${name}_worst
    if {$worst in $failed || ![dict exists $values $worst]} {
        error "$what: measurement $leave failed and $worst is missing"
    }
    if {abs([dict get $values $worst] - $rail) > $band} {
        error "$what: measurement $leave failed although the output reached [dict get $values $worst] V"
    }
    return [dict create left 0 ns [expr {[dict get $case $run] - $start}] edge $edge]
}

# hold of one case from the log parts of its two runs
# The near run gives a hold that ends within it. Past it the far run
# gives the hold, or the longest phase as a lower bound.
proc char::hold_result {near far case} {
    set close [hold_reading $near $case near]
    set whole [hold_reading $far $case far]
    set edge [dict get $close edge]
    if {[dict get $close left]} {
        return [dict create ns [dict get $close ns] bound 0 edge $edge]
    }
    if {[dict get $whole left]} {
        if {[dict get $whole ns] < [dict get $close ns]} {
            error "[hold_describe $case]: the far run lost the value after [dict get $whole ns] ns, while the near run held it for [dict get $close ns] ns"
        }
        return [dict create ns [dict get $whole ns] bound 0 edge $edge]
    }
    return [dict create ns [expr {double([hold_setting longest])}] bound 1 edge $edge]
}

# run ngspice on every cell and process, a few at a time
proc char::hold_run {cells processes} {
    variable hold_workers
    variable hold_program
    variable hold_folder
    if {[auto_execok [lindex $hold_program 0]] eq ""} {
        error "[lindex $hold_program 0] is not on PATH"
    }
    set waiting {}
    foreach process $processes {
        foreach cell $cells {
            lappend waiting [list $process $cell]
        }
    }
    set total [llength $waiting]
    set ::char::hold_running {}
    set ::char::hold_finished {}
    set rows {}
    set done 0
    set problem ""
    while {([llength $waiting] || [dict size $::char::hold_running]) && $problem eq ""} {

        # start runs up to the number of workers
        while {[llength $waiting] && [dict size $::char::hold_running] < $hold_workers} {
            set waiting [lassign $waiting job]
            lassign $job process cell
            set folder [file join $hold_folder $process $cell]
            file mkdir $folder
            spill [file join $folder .spiceinit] "set num_threads=1\n"
            spill [file join $folder $cell.sp] [hold_deck $cell $process]
            set here [pwd]
            cd $folder
            set pipe [open |[list {*}$hold_program -b $cell.sp 2>@1]]
            cd $here
            fconfigure $pipe -blocking 0
            set log [open [file join $folder $cell.log] w]
            dict set ::char::hold_running $pipe [list $process $cell $log [clock milliseconds]]
            fileevent $pipe readable [list char::hold_drain $pipe]
            puts "hold: started $cell at $process"
            flush stdout
        }

        # wait for a run to end and read its cases
        vwait ::char::hold_finished
        foreach {pipe status} $::char::hold_finished {
            lassign [dict get $::char::hold_running $pipe] process cell log begun
            dict unset ::char::hold_running $pipe
            set path [file join $hold_folder $process $cell $cell.log]
            if {$status ne ""} {
                set problem "ngspice failed on $cell at $process (log $path): $status"
                break
            }
            if {[catch {
                set cases [hold_cases $cell $process]
                set parts [hold_segments [slurp $path "the ngspice log of $cell at $process,"] $cell $process [llength $cases]]
                foreach case $cases {
                    set index [dict get $case index]
                    set result [hold_result [dict get $parts [list $index near]] [dict get $parts [list $index far]] $case]
                    lappend rows [dict merge $case $result]
                }
            } message]} {
                set problem "$message (log $path)"
                break
            }
            incr done
            puts [format "hold: %s at %s done in %.0f s, %d of %d" $cell $process \
                [expr {([clock milliseconds] - $begun) / 1000.0}] $done $total]
            flush stdout
        }
        set ::char::hold_finished {}
    }

    # stop the runs still going
    if {$problem ne ""} {
        dict for {pipe item} $::char::hold_running {
            catch {exec kill {*}[pid $pipe]}
            catch {close $pipe}
            catch {close [lindex $item 2]}
        }
        error $problem
    }
    return $rows
}

# copy a run's output to its log and note its end
proc char::hold_drain {pipe} {
    set log [lindex [dict get $::char::hold_running $pipe] 2]
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} return
    close $log
    fconfigure $pipe -blocking 1
    set status ""
    if {[catch {close $pipe} message]} {
        set status $message
    }
    lappend ::char::hold_finished $pipe $status
}

# time in ns as the report writes it, in ns below 1 us and in us above
proc char::hold_time {ns} {
    if {$ns < 1000} {
        set value $ns
        set unit ns
    } else {
        set value [expr {$ns / 1000.0}]
        set unit us
    }
    set places [expr {max(0, 2 - int(floor(log10($value))))}]
    return "[format %.*f $places $value] $unit"
}

# time in ns from the report's form
proc char::hold_parse_time {text} {
    if {![regexp {^([0-9]+(\.[0-9]+)?) (ns|us)$} $text -> value - unit]} {
        error "cannot read the time '$text'"
    }
    return [expr {$unit eq "us" ? $value * 1000.0 : double($value)}]
}

# least hold of each group of rows, with the process, stored value and
# data that gave it; the rows are grouped by the fields named
proc char::hold_least {rows {fields {cell phase}}} {
    set least {}
    foreach row $rows {
        set key [lmap field $fields {dict get $row $field}]
        if {![dict exists $least $key] || [dict get $row ns] < [dict get $least $key ns]} {
            dict set least $key [dict filter $row key ns bound process value data]
        }
    }
    return $least
}

# states that the runs measure for a cell, each a phase, a stored value
# and the value of D in the phase
proc char::hold_states {cell} {
    return [lmap case [hold_cases $cell tt] {
        list [dict get $case phase] [dict get $case value] [dict get $case data]
    }]
}

# states of a cell in report order: by phase, stored value and data
proc char::hold_state_order {cell} {
    variable hold_phases
    set states {}
    foreach phase $hold_phases {
        foreach value {0 1} {
            foreach data {0 1} {
                if {[list $phase $value $data] in [hold_states $cell]} {
                    lappend states [list $phase $value $data]
                }
            }
        }
    }
    return $states
}

# write the report
proc char::hold_write {rows} {
    variable root
    variable hold_report
    variable hold_cells
    variable hold_phases
    variable hold_processes
    variable hold_note
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [expr {[exec git -C $root status --porcelain -- cells mag synth rules char/hold.tcl] ne "" ? ", with uncommitted changes to the cells or to char/hold.tcl" : ""}]
    set longest [hold_time [hold_setting longest]]
    set vdd [hold_setting vdd]
    set temp [hold_setting temp]
    set share [format %g [expr {[hold_setting share] * 100}]]
    set settle [format %g [hold_setting settle]]
    set least [hold_least $rows]
    set states [hold_least $rows {cell phase value data}]

    # The runs store the same value at every edge. A 1 stored after a 0
    # is held for less in ep_tspc_dffe, below its limit with D moved.
    if {![dict exists $states {ep_tspc_dffe high 1 0}]} {
        error "no hold of ep_tspc_dffe with CLK high, a stored 1 and D at 0"
    }
    set dffe_high [dict get $states {ep_tspc_dffe high 1 0}]

    set lines [list "# Dynamic hold of the TSPC cells" ""]
    lappend lines "Generated by char/hold.tcl (make dynamic-hold), do not edit. Run: `make dynamic-hold` at commit $commit$dirty, on the extracted netlists of build/extracted." ""
    lappend lines "ep_tspc_dff, ep_tspc_dffe and ep_tspc_latch keep part of their state on nodes that float in one phase of CLK. Leakage or charge sharing moves such a node until the output changes, so a CLK phase must not last longer than the cell holds its value. This applies to a stopped clock too. The limits below are the longest CLK low time and the longest CLK high time after which each cell still held both stored values, with D at either value, at every process, at $temp C and $vdd V, where leakage is greatest. You must keep every CLK phase of a cell shorter than its limit. The limits were measured on a value that the cell also stored at the edge before. A 1 stored after a 0 is held for less, and at [dict get $dffe_high process], $temp C and $vdd V ep_tspc_dffe loses it before [hold_time [dict get $dffe_high ns]] of CLK high when D falls after the edge." ""

    # limits of each phase
    lappend lines "## Limits" "" "| cell | CLK phase | limit | note | process | stored value | D in the phase |" "|---|---|---|---|---|---|---|"
    dict for {cell settings} $hold_cells {
        foreach phase $hold_phases {
            if {![dict exists $least [list $cell $phase]]} {
                error "no hold of $cell with CLK $phase"
            }
            set item [dict get $least [list $cell $phase]]
            if {[dict get $item bound]} {
                lappend lines "| $cell | $phase | [hold_time [dict get $item ns]] | $hold_note | every | both | any |"
            } else {
                lappend lines "| $cell | $phase | [hold_time [dict get $item ns]] |  | [dict get $item process] | [dict get $item value] | [dict get $item data] |"
            }
        }
    }
    lappend lines "" "Each limit is the least over the processes [join $hold_processes {, }], both stored values and both levels of D in the phase, and the process, stored value and D that gave it are named. A limit noted as $hold_note is a lower bound, because the cell still held both values at every process when the run ended after $longest. The latch passes D while CLK is low, so its CLK low limit is expected to be such a bound." ""

    # limits of each state
    lappend lines "## Limits of each state" ""
    lappend lines "The limit of each stored value and level of D in the phase is the least over the processes, with the process that gave it. While the latch is open, D is the value that it stores." ""
    lappend lines "| cell | CLK phase | stored value | D in the phase | limit | note | process |" "|---|---|---|---|---|---|---|"
    dict for {cell settings} $hold_cells {
        foreach state [hold_state_order $cell] {
            lassign $state phase value data
            if {![dict exists $states [list $cell {*}$state]]} {
                error "no hold of $cell with CLK $phase, a stored $value and D at $data"
            }
            set item [dict get $states [list $cell {*}$state]]
            if {[dict get $item bound]} {
                lappend lines "| $cell | $phase | $value | $data | [hold_time [dict get $item ns]] | $hold_note | every |"
            } else {
                lappend lines "| $cell | $phase | $value | $data | [hold_time [dict get $item ns]] |  | [dict get $item process] |"
            }
        }
    }
    lappend lines ""

    # method
    set edge {}
    foreach row $rows {
        if {[dict get $row switches]} continue
        set away [expr {abs([dict get $row edge] - [dict get $row rail] * $vdd)}]
        if {$edge eq "" || $away > [lindex $edge 0]} {
            set edge [list $away $row]
        }
    }
    lassign $edge away row
    lappend lines "## Measurements" ""
    lappend lines "Each run gives the cell [hold_setting cycles] clock cycles of [format %g [hold_setting period]] ns with edges of [format %g [hold_setting edge]] ns and D at the value to be stored, so that the last rising CLK edge stores it. E of ep_tspc_dffe is high throughout. Each stored value has two cases. In one, D then moves to the other value [format %g [hold_setting move]] ns after the middle of that edge, as it does in the 2/3 stage, and in the other D stays at the stored value. For the CLK high phase the clock stops high after that edge. For the CLK low phase it falls [format %g [expr {[hold_setting period] / 2.0}]] ns later and stops low. The outputs carry no load." ""
    lappend lines "The hold is the time from the middle of the last CLK edge until the output (Q of the flip-flops, Q_N of the latch) leaves the $share % of VDD next to its correct rail. The output is watched from $settle ns after that edge, so that the edge itself is not counted. Within those $settle ns the output came at most [format %.3f $away] V ([format %.1f [expr {100.0 * $away / $vdd}]] % of VDD) from its rail, in [dict get $row cell] at [dict get $row process] with CLK [dict get $row phase], a stored [dict get $row value] and D at [dict get $row data], and every output was back within $share % of its rail when the watch began. For the latch with CLK low, the stored value is the one that D moves to, which the latch passes when CLK falls, so that phase has one case of each value, with D at the stored value." ""
    lappend lines "Every run uses the kit's combined models at $temp C and $vdd V with `.option klu method=gear reltol=1e-4`. gmin is lowered to 1e-15 S, because the default adds currents as large as the leakage. Each case runs twice, up to [hold_time [hold_setting near]] after the edge with time steps of at most [format %g [hold_setting near_step]] ns and up to $longest with steps of at most [format %g [hold_setting step]] ns. A hold that ends within the first run is taken from it, because a hold of a few us comes out up to 15 % short with the longer steps." ""

    # every measurement
    lappend lines "| cell | CLK phase | stored value | D in the phase | process | held for | note |" "|---|---|---|---|---|---|---|"
    dict for {cell settings} $hold_cells {
        foreach state [hold_state_order $cell] {
            lassign $state phase value data
            foreach process $hold_processes {
                set found 0
                foreach row $rows {
                    if {[dict get $row cell] ne $cell || [dict get $row phase] ne $phase || [dict get $row value] != $value ||
                        [dict get $row data] != $data || [dict get $row process] ne $process} continue
                    set note [expr {[dict get $row bound] ? $hold_note : ""}]
                    lappend lines "| $cell | $phase | $value | $data | $process | [hold_time [dict get $row ns]] | $note |"
                    set found 1
                }
                if {!$found} {
                    error "no hold of $cell at $process, CLK $phase, stored value $value, D at $data"
                }
            }
        }
    }

    # digests
    lappend lines "" "## Netlists" ""
    lappend lines "The runs used these extracted netlists. `tclsh tools/corners.tcl check doc/dynamic_hold.md \"make dynamic-hold\"` fails when one of them has changed since." ""
    lappend lines "| netlist | sha256 |" "|---|---|"
    dict for {cell settings} $hold_cells {
        lappend lines "| $cell | [::sha2::sha256 -hex -file [file join $root build extracted $cell.spice]] |"
    }
    set text "[join $lines \n]\n"
    spill $hold_report $text
    return $text
}

# table rows of one section of a report, without its header lines
proc char::hold_section {text heading} {
    set found {}
    set inside 0
    foreach line [split $text \n] {
        if {$line eq $heading} {
            set inside 1
            continue
        }
        if {$inside && [string match "## *" $line]} break
        if {!$inside || ![string match "|*" $line]} continue
        if {[regexp {^\| cell |^\|---} $line]} continue
        lappend found $line
    }
    if {!$inside} {
        error "the report has no '$heading' section"
    }
    return $found
}

# time and note of a table line: ns and whether it is a bound
proc char::hold_entry {time note line what} {
    variable hold_note
    set note [string trim $note]
    if {$note ni [list "" $hold_note]} {
        error "cannot read the note of the $what line '$line'"
    }
    if {[catch {hold_parse_time [string trim $time]} ns]} {
        error "cannot read the time of the $what line '$line'"
    }
    return [list $ns [expr {$note ne ""}]]
}

# measurement rows of a report
proc char::read_hold_rows {text} {
    set rows {}
    foreach line [hold_section $text "## Measurements"] {
        if {![regexp {^\| (ep_[a-z0-9_]+) \| (low|high) \| ([01]) \| ([01]) \| ([a-z]+) \| ([^|]+) \| ([^|]*) \|$} $line -> cell phase value data process time note]} {
            error "cannot read the measurement line '$line'"
        }
        lassign [hold_entry $time $note $line measurement] ns bound
        lappend rows [dict create cell $cell phase $phase value $value data $data process $process ns $ns bound $bound]
    }
    if {![llength $rows]} {
        error "the report has no measurements under '## Measurements'"
    }
    return $rows
}

# limits table of a report: {cell phase} -> {ns bound process value data}
proc char::read_hold_limits {text} {
    set limits {}
    foreach line [hold_section $text "## Limits"] {
        if {![regexp {^\| (ep_[a-z0-9_]+) \| (low|high) \| ([^|]+) \| ([^|]*) \| ([a-z]+) \| ([01]|both) \| ([01]|any) \|$} $line -> cell phase time note process value data]} {
            error "cannot read the limit line '$line'"
        }
        lassign [hold_entry $time $note $line limit] ns bound
        if {$bound != ($process eq "every" && $value eq "both" && $data eq "any")} {
            error "the limit line '$line' names a process, value or D that does not fit its note"
        }
        if {[dict exists $limits [list $cell $phase]]} {
            error "the limit of $cell with CLK $phase is given twice"
        }
        dict set limits [list $cell $phase] [dict create ns $ns bound $bound process $process value $value data $data]
    }
    return $limits
}

# limits table of each state: {cell phase value data} -> {ns bound process}
proc char::read_hold_state_limits {text} {
    set limits {}
    foreach line [hold_section $text "## Limits of each state"] {
        if {![regexp {^\| (ep_[a-z0-9_]+) \| (low|high) \| ([01]) \| ([01]) \| ([^|]+) \| ([^|]*) \| ([a-z]+) \|$} $line -> cell phase value data time note process]} {
            error "cannot read the state limit line '$line'"
        }
        lassign [hold_entry $time $note $line "state limit"] ns bound
        if {$bound != ($process eq "every")} {
            error "the state limit line '$line' names a process that does not fit its note"
        }
        set key [list $cell $phase $value $data]
        if {[dict exists $limits $key]} {
            error "the limit of $cell with CLK $phase, a stored $value and D at $data is given twice"
        }
        dict set limits $key [dict create ns $ns bound $bound process $process]
    }
    return $limits
}

# least hold of each cell and phase from a report, checked against its
# limits tables, and the least of each stored value and data in that phase
proc char::read_holds {path} {
    set text [slurp $path "the dynamic hold report"]
    set rows [read_hold_rows $text]
    set least [hold_least $rows]
    set least_states [hold_least $rows {cell phase value data}]
    set limits [read_hold_limits $text]
    set state_limits [read_hold_state_limits $text]
    set holds {}
    set cells [lsort -unique [lmap key [dict keys $least] {lindex $key 0}]]
    foreach cell $cells {
        foreach phase {low high} {
            if {![dict exists $least [list $cell $phase]]} {
                error "$path has no CLK $phase measurement of $cell"
            }
            if {![dict exists $limits [list $cell $phase]]} {
                error "$path has no CLK $phase limit of $cell"
            }
            set item [dict get $least [list $cell $phase]]
            set limit [dict get $limits [list $cell $phase]]
            if {[dict get $item ns] != [dict get $limit ns] || [dict get $item bound] != [dict get $limit bound]} {
                error "$path: the CLK $phase limit of $cell is not the least of its measurements"
            }
            if {![dict get $limit bound] && ([dict get $item process] ne [dict get $limit process] ||
                    [dict get $item value] ne [dict get $limit value] || [dict get $item data] ne [dict get $limit data])} {
                error "$path: the CLK $phase limit of $cell names another process, value or D than its measurements"
            }
            dict set holds $cell ${phase}_ns [dict get $item ns]
            dict set holds $cell ${phase}_bound [dict get $item bound]
        }

        # the least of each state that the runs measure, for the models
        foreach state [hold_state_order $cell] {
            lassign $state phase value data
            set key [list $cell {*}$state]
            if {![dict exists $least_states $key]} {
                error "$path has no CLK $phase measurement of $cell with a stored $value and D at $data"
            }
            if {![dict exists $state_limits $key]} {
                error "$path has no CLK $phase limit of $cell with a stored $value and D at $data"
            }
            set item [dict get $least_states $key]
            set limit [dict get $state_limits $key]
            if {[dict get $item ns] != [dict get $limit ns] || [dict get $item bound] != [dict get $limit bound] ||
                (![dict get $limit bound] && [dict get $item process] ne [dict get $limit process])} {
                error "$path: the CLK $phase limit of $cell with a stored $value and D at $data is not the least of its measurements"
            }
            dict set holds $cell ${phase}_${value}_${data}_ns [dict get $item ns]
            dict set holds $cell ${phase}_${value}_${data}_bound [dict get $item bound]
        }
    }

    # refuse states and cells that the runs do not make
    dict for {key item} $least_states {
        lassign $key cell phase value data
        if {[list $phase $value $data] ni [hold_states $cell]} {
            error "$path gives a CLK $phase measurement of $cell with a stored $value and D at $data, which the runs do not make"
        }
    }
    foreach key [dict keys $state_limits] {
        if {[lrange $key 1 end] ni [hold_states [lindex $key 0]]} {
            error "$path gives a CLK [lindex $key 1] limit of [lindex $key 0] with a stored [lindex $key 2] and D at [lindex $key 3], which the runs do not make"
        }
        if {[lindex $key 0] ni $cells} {
            error "$path gives a limit of [lindex $key 0] without its measurements"
        }
    }
    dict for {key limit} $limits {
        if {[lindex $key 0] ni $cells} {
            error "$path gives a limit of [lindex $key 0] without its measurements"
        }
    }
    return $holds
}

# run every case and write the report
proc char::hold_main {arguments} {
    variable hold_cells
    variable hold_processes
    if {[llength $arguments]} {
        puts stderr "usage: tclsh char/hold.tcl"
        exit 2
    }
    set begun [clock seconds]
    puts "hold: [dict size $hold_cells] cells at [join $hold_processes {, }], [hold_setting temp] C, [hold_setting vdd] V, longest phase [hold_time [hold_setting longest]]"
    if {[catch {
        set rows [hold_run [dict keys $hold_cells] $hold_processes]
        hold_write $rows
    } message]} {
        puts stderr "hold: error: $message"
        exit 1
    }
    dict for {key item} [hold_least $rows] {
        lassign $key cell phase
        set mark [expr {[dict get $item bound] ? ", $::char::hold_note" : " ([dict get $item process], stored value [dict get $item value], D at [dict get $item data])"}]
        puts "hold: $cell CLK $phase [hold_time [dict get $item ns]]$mark"
    }
    puts "hold: wrote doc/dynamic_hold.md in [expr {[clock seconds] - $begun}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::hold_main $argv
}

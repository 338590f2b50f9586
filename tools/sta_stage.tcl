#!/usr/bin/env tclsh
# OpenSTA run of the 2/3 stage

foreach part {setup libread} {
    source [file join [file dirname [file normalize [info script]]] .. char $part.tcl]
}

namespace eval stage_sta {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # settings of a stage run, times in ns and loads in pF
    # The clock runs at the stage's highest rated input frequency, 200 MHz.
    # Slews are stated in the thresholds of ep_weave, which drives CLK and
    # the mode inputs, and the mode is MC = 0 (divide by 3).
    variable defaults {
        corner tt
        lib lib
        program sta
        period 5.0
        clock_slew 0.1
        input_slew 0.1
        fout_load 0.0
        case_analysis {MC 0 MC_N 1}
    }

    # Liberty libraries of the stage, the first of which OpenSTA also
    # takes the thresholds of the input ports from
    variable libraries {ep_weave ep_weave_gdi}

    # The Liberty of the corners that this file lists lies in the folder
    # corners under lib, where make corners writes it.
    variable corner_listing signoff/ep_weave_corners.toml

    # cells of the path through the AND and the multiplexer to DFF2
    variable path_cells {and ep_gdi_and2 mux ep_gdi_mux2a capture ep_tspc_dff}

    # table variables that take a slew and those that take a load
    variable slew_variables {input_net_transition related_pin_transition constrained_pin_transition input_transition_time}
    variable load_variables {total_output_net_capacitance}
}

# print a line of progress at once
proc stage_sta::report {text} {
    puts "sta_stage: $text"
    flush stdout
}

# lines of a SPICE netlist with continuations joined, as {number line}
proc stage_sta::spice_lines {path} {
    set joined {}
    set number 0
    foreach line [split [char::slurp $path "the netlist"] \n] {
        incr number
        set line [string trimright $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {
                error "$path:$number: a continuation with no line before it"
            }
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
            continue
        }
        lappend joined [list $number $line]
    }
    return $joined
}

# ports of the one subcircuit of a netlist, and their classes from *.PININFO
proc stage_sta::subckt {path} {
    set found {}
    set classes {}
    foreach entry [spice_lines $path] {
        lassign $entry number line
        if {[regexp -nocase {^\*\.PININFO\s+(.*)$} $line -> pairs]} {
            foreach pair $pairs {
                if {![regexp {^([^:]+):([IOPGB])$} $pair -> pin class]} {
                    error "$path:$number: cannot read the pin class '$pair'"
                }
                dict set classes $pin $class
            }
        } elseif {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            if {[llength $found]} {
                error "$path:$number: a second subcircuit"
            }
            set found [list $name $ports]
        }
    }
    if {![llength $found]} {
        error "$path holds no subcircuit"
    }
    lassign $found name ports
    foreach port $ports {
        if {![dict exists $classes $port]} {
            error "$path: port $port of $name has no class in *.PININFO"
        }
    }
    return [dict create name $name ports $ports classes $classes]
}

# lines of a netlist that are no comment, as {number line inside}, where
# inside says whether the line lies in the subcircuit
proc stage_sta::body_lines {path} {
    set inside 0
    set found {}
    foreach entry [spice_lines $path] {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        lappend found [list $number $line $inside]
    }
    return $found
}

# instances of a stage netlist: a list of {name cell nets}
proc stage_sta::instances {path} {
    set found {}
    foreach entry [body_lines $path] {
        lassign $entry number line inside
        if {!$inside} {
            error "$path:$number: '$line' lies outside the subcircuit"
        }
        if {![regexp -nocase {^x\S*$} [lindex $line 0]] || [llength $line] < 3} {
            error "$path:$number: '$line' is not a cell instance"
        }
        lappend found [list [lindex $line 0] [lindex $line end] [lrange $line 1 end-1]]
    }
    if {![llength $found]} {
        error "$path holds no cell instance"
    }
    return $found
}

# Verilog of a stage netlist whose instances are cells of cells/CELL.spice.
# Supply pins are left out, because Liberty states them as pg_pin.
proc stage_sta::verilog {path cells} {
    set stage [subckt $path]
    set top [dict get $stage name]
    set signal_ports [lmap port [dict get $stage ports] {
        if {[dict get $stage classes $port] in {P G}} continue
        set port
    }]

    # instances and the nets they use
    set nets {}
    set lines {}
    foreach instance [instances $path] {
        lassign $instance name cell connected
        set definition [subckt [file join $cells $cell.spice]]
        if {[dict get $definition name] ne $cell} {
            error "[file join $cells $cell.spice] defines [dict get $definition name], not $cell"
        }
        set ports [dict get $definition ports]
        if {[llength $ports] != [llength $connected]} {
            error "$path: $name connects [llength $connected] nets to the [llength $ports] ports of $cell"
        }
        set pins {}
        foreach port $ports net $connected {
            if {[dict get $definition classes $port] in {P G}} continue
            lappend pins ".$port\($net\)"
            if {$net ni $nets} {
                lappend nets $net
            }
        }
        lappend lines "  $cell $name ([join $pins {, }]);"
    }

    # module
    set text "// $top, written by tools/sta_stage.tcl from [file tail $path]\n"
    append text "module $top ([join $signal_ports {, }]);\n"
    foreach port $signal_ports {
        set direction [dict get {I input O output B inout} [dict get $stage classes $port]]
        append text "  $direction $port;\n"
    }
    foreach net $nets {
        if {$net ni $signal_ports} {
            append text "  wire $net;\n"
        }
    }
    append text [join $lines \n] "\nendmodule\n"
    return $text
}

# Capacitance of every net of an extracted netlist, in F. A coupling
# counts as if the other net were at ground.
proc stage_sta::net_capacitance {path} {
    set totals {}
    foreach entry [spice_lines $path] {
        lassign $entry number line
        if {![regexp -nocase {^c} $line]} continue
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            error "$path:$number: cannot read the capacitor '$line'"
        }
        lassign $line name first second value
        foreach net [list $first $second] {
            set net [string tolower $net]
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $value}]
        }
    }
    return $totals
}

# Wiring load of every signal net of a stage, in pF: the net's capacitance
# in the extracted stage less that of each pin on it in the cell's own
# extracted netlist, which the cell's Liberty already holds.
proc stage_sta::wire_loads {netlist stage_extracted cells extracted} {
    set stage [net_capacitance $stage_extracted]
    set own {}
    set names {}
    foreach instance [instances $netlist] {
        lassign $instance name cell connected
        set definition [subckt [file join $cells $cell.spice]]
        set cell_capacitance [net_capacitance [file join $extracted $cell.spice]]
        foreach port [dict get $definition ports] net $connected {
            if {[dict get $definition classes $port] in {P G}} continue
            set key [string tolower $net]
            set pin [string tolower $port]
            if {![dict exists $cell_capacitance $pin]} {
                error "[file join $extracted $cell.spice] has no capacitance on its pin $port"
            }
            if {![dict exists $own $key]} {
                dict set own $key 0.0
            }
            dict set own $key [expr {[dict get $own $key] + [dict get $cell_capacitance $pin]}]
            dict set names $key $net
        }
    }
    set loads {}
    dict for {key pins} $own {
        if {![dict exists $stage $key]} {
            error "$stage_extracted has no capacitance on net [dict get $names $key]"
        }
        set wire [expr {([dict get $stage $key] - $pins) * 1e12}]
        if {$wire < 0} {
            error [format "net %s has %.3f fF in %s, less than the %.3f fF of its pins in the cells' own netlists" \
                [dict get $names $key] [expr {[dict get $stage $key] * 1e15}] $stage_extracted [expr {$pins * 1e15}]]
        }
        dict set loads [dict get $names $key] $wire
    }
    return $loads
}

# Liberty libraries read with the project's reader: name, thresholds,
# templates and cells of each file, in the order given
proc stage_sta::read_libraries {paths} {
    set found {}
    foreach path $paths {
        set group [char::read_liberty [char::slurp $path "the Liberty file"]]
        set thresholds {}
        foreach edge {rise fall} {
            foreach key [list slew_lower_threshold_pct_$edge slew_upper_threshold_pct_$edge] {
                dict set thresholds $key [char::attribute $group $key]
            }
        }
        set derate 1.0
        if {[char::has_attribute $group slew_derate_from_library]} {
            set derate [char::attribute $group slew_derate_from_library]
        }
        set templates {}
        foreach type {lu_table_template power_lut_template} {
            foreach template [char::children $group $type] {
                dict set templates [lindex [dict get $template arguments] 0] $template
            }
        }
        set cells {}
        foreach cell [char::children $group cell] {
            dict set cells [lindex [dict get $cell arguments] 0] $cell
        }
        set conditions {}
        foreach entry [char::children $group operating_conditions] {
            set values [dict create name [lindex [dict get $entry arguments] 0]]
            foreach key {voltage temperature} {
                if {[char::has_attribute $entry $key]} {
                    dict set values $key [char::attribute $entry $key]
                }
            }
            lappend conditions $values
        }
        lappend found [dict create path $path name [lindex [dict get $group arguments] 0] \
            thresholds $thresholds derate $derate templates $templates cells $cells conditions $conditions]
    }
    return $found
}

# library of a cell, by name
proc stage_sta::library_of {libraries cell} {
    foreach library $libraries {
        if {[dict exists $library cells $cell]} {
            return $library
        }
    }
    error "no Liberty file has the cell $cell"
}

# span of a library's slew thresholds for an edge, in %
proc stage_sta::span {library edge} {
    set thresholds [dict get $library thresholds]
    return [expr {double([dict get $thresholds slew_upper_threshold_pct_$edge]) - [dict get $thresholds slew_lower_threshold_pct_$edge]}]
}

# folder of a corner's Liberty files under a Liberty folder
proc stage_sta::liberty_folder {lib corner} {
    variable root
    variable corner_listing
    set lib [file normalize [file join $root $lib]]
    foreach entry [char::read_corners [file join $root $corner_listing]] {
        if {[dict exists $entry name] && [dict get $entry name] eq $corner} {
            return [file join $lib corners]
        }
    }
    return $lib
}

# Refuse a library that was not characterised at the corner: it must
# hold operating conditions named after the corner at its supply and
# temperature.
proc stage_sta::check_conditions {library corner conditions} {
    set path [dict get $library path]
    set entry [lsearch -inline -index 1 [dict get $library conditions] $corner]
    if {$entry eq ""} {
        error "$path has no operating conditions $corner"
    }
    foreach {key name} {voltage vdd temperature temp} {
        if {![dict exists $entry $key]} {
            error "the operating conditions $corner of $path have no $key"
        }
        if {abs([dict get $entry $key] - [dict get $conditions $name]) > 1e-6} {
            error "the operating conditions $corner of $path state $key [dict get $entry $key], where the corner has [dict get $conditions $name]"
        }
    }
}

# Liberty capacitance of a cell's input pin, in pF
proc stage_sta::pin_capacitance {library cell pin} {
    set group [char::named [dict get $library cells $cell] pin $pin]
    if {[char::has_attribute $group capacitance]} {
        return [char::attribute $group capacitance]
    }
    set found {}
    foreach key {rise_capacitance fall_capacitance} {
        if {[char::has_attribute $group $key]} {
            lappend found [char::attribute $group $key]
        }
    }
    if {![llength $found]} {
        error "pin $pin of $cell in [dict get $library path] has no capacitance"
    }
    return [tcl::mathfunc::max {*}$found]
}

# smallest load of the tables of a cell's output pin, in pF
proc stage_sta::smallest_load {library cell pin} {
    variable load_variables
    set group [char::named [dict get $library cells $cell] pin $pin]
    set found {}
    foreach timing [char::children $group timing] {
        foreach table [dict get $timing groups] {
            set template_name [lindex [dict get $table arguments] 0]
            if {![dict exists $library templates $template_name]} continue
            set template [dict get $library templates $template_name]
            foreach n {1 2 3} {
                if {[char::has_attribute $template variable_$n] && [char::attribute $template variable_$n] in $load_variables} {
                    lappend found [lindex [index_range $library $table [char::attribute $template variable_$n]] 0]
                }
            }
        }
    }
    if {![llength $found]} {
        error "pin $pin of $cell in [dict get $library path] has no table with a load index"
    }
    return [tcl::mathfunc::min {*}$found]
}

# transistors of a cell netlist, each a dict of its terminals and type
proc stage_sta::transistors {path} {
    set found {}
    foreach entry [body_lines $path] {
        lassign $entry number line inside
        if {!$inside} continue
        set model [lindex $line 5]
        if {![regexp -nocase {^[xm]} [lindex $line 0]] || [llength $line] < 6 || [string first = $model] >= 0} {
            error "$path:$number: cannot read the transistor '$line'"
        }
        if {[string match -nocase *nfet* $model]} {
            set type n
        } elseif {[string match -nocase *pfet* $model]} {
            set type p
        } else {
            error "$path:$number: the model $model is neither an nfet nor a pfet"
        }
        lassign [lrange $line 1 4] drain gate source
        lappend found [dict create name [lindex $line 0] drain $drain gate $gate source $source type $type]
    }
    if {![llength $found]} {
        error "$path holds no transistor"
    }
    return $found
}

# Diffusion inputs of a cell: each input on a transistor's drain or
# source whose other side is an output, as input -> {output gate type}
# for every such transistor
proc stage_sta::diffusion_inputs {path} {
    set classes [dict get [subckt $path] classes]
    set found {}
    foreach transistor [transistors $path] {
        foreach {near far} {drain source source drain} {
            set pin [dict get $transistor $near]
            set output [dict get $transistor $far]
            if {![dict exists $classes $pin] || [dict get $classes $pin] ne "I"} continue
            if {![dict exists $classes $output] || [dict get $classes $output] ne "O"} continue
            dict lappend found $pin [list $output [dict get $transistor gate] [dict get $transistor type]]
        }
    }
    return $found
}

# Nets that the mode holds: the ports under case analysis and each
# latch's Q_N as the complement of its D, which OpenSTA does not carry
# through a latch. Returns nets (net -> value) and pins, a list of
# {pin value} that need a case analysis of their own.
proc stage_sta::held_nets {netlist case_analysis} {
    set nets $case_analysis
    set pins {}
    foreach instance [lsearch -all -inline -index 1 [instances $netlist] ep_tspc_latch] {
        set data [lindex [lsearch -inline -index 0 [pin_on $netlist $instance I] D] 1]
        set output [lindex [lsearch -inline -index 0 [pin_on $netlist $instance O] Q_N] 1]
        if {[dict exists $nets $data]} {
            set value [expr {![dict get $nets $data]}]
            dict set nets $output $value
            lappend pins [list [lindex $instance 0]/Q_N $value]
        }
    }
    return [dict create nets $nets pins $pins]
}

# Load that diffusion inputs pass on to their drivers. Liberty's
# capacitance of a diffusion input already holds the output node at the
# smallest load, so a driver also charges the output's load less that
# load, through every pass device that the mode does not hold off. The
# output's load is its wiring, its pins, a port's load and what its own
# diffusion inputs pass on. Returns added (net -> pF) and passes, a list
# of dicts {net pin output load smallest added}.
proc stage_sta::pass_loads {netlist cells libraries wires held port_loads} {
    set pins {}
    set passing {}
    set diffusion {}
    foreach instance [instances $netlist] {
        lassign $instance name cell connected
        set path [file join $cells $cell.spice]
        set definition [subckt $path]
        set library [library_of $libraries $cell]
        set nets {}
        foreach port [dict get $definition ports] net $connected {
            dict set nets $port $net
            if {[dict get $definition classes $port] eq "I"} {
                dict lappend pins $net [pin_capacitance $library $cell $port]
            }
        }

        # diffusion inputs that the mode leaves passing
        if {![dict exists $diffusion $cell]} {
            dict set diffusion $cell [diffusion_inputs $path]
        }
        dict for {pin devices} [dict get $diffusion $cell] {
            set outputs {}
            foreach device $devices {
                lassign $device output gate type
                set value {}
                if {[dict exists $nets $gate]} {
                    switch -- [dict get $definition classes $gate] {
                        P {set value 1}
                        G {set value 0}
                        default {
                            if {[dict exists $held [dict get $nets $gate]]} {
                                set value [dict get $held [dict get $nets $gate]]
                            }
                        }
                    }
                }
                set off [expr {$value ne "" && $value == ($type eq "p")}]
                if {!$off && $output ni $outputs} {
                    lappend outputs $output
                }
            }
            foreach output $outputs {
                dict lappend passing [dict get $nets $pin] [list $name/$pin [dict get $nets $output] \
                    [smallest_load $library $cell $output]]
            }
        }
    }

    set added {}
    set passes {}
    dict for {net entries} $passing {
        foreach entry $entries {
            lassign $entry pin output smallest
            set load [carried_load $output $wires $pins $port_loads $passing [list $net]]
            set extra [expr {max(0.0, $load - $smallest)}]
            dict set added $net [expr {([dict exists $added $net] ? [dict get $added $net] : 0.0) + $extra}]
            lappend passes [dict create net $net pin $pin output $output load $load smallest $smallest added $extra]
        }
    }
    return [dict create added $added passes $passes]
}

# load of a net with what its diffusion inputs pass on, in pF
proc stage_sta::carried_load {net wires pins port_loads passing chain} {
    if {$net in $chain} {
        error "pass devices form a loop through [join [concat $chain $net] { to }]"
    }
    set load 0.0
    foreach source [list $wires $port_loads] {
        if {[dict exists $source $net]} {
            set load [expr {$load + [dict get $source $net]}]
        }
    }
    if {[dict exists $pins $net]} {
        set load [expr {$load + [tcl::mathop::+ {*}[dict get $pins $net]]}]
    }
    if {[dict exists $passing $net]} {
        foreach entry [dict get $passing $net] {
            lassign $entry pin output smallest
            set beyond [carried_load $output $wires $pins $port_loads $passing [concat $chain $net]]
            set load [expr {$load + max(0.0, $beyond - $smallest)}]
        }
    }
    return $load
}

# OpenSTA commands of a run, each report after a marker line "@@ NAME".
# The settings are liberty (files in reading order), verilog, top,
# constraints (SDC text) and paths, a list of {name report_checks arguments}.
proc stage_sta::script {settings} {
    set lines {}
    foreach path [dict get $settings liberty] {
        lappend lines [list read_liberty $path]
    }
    lappend lines [list read_verilog [dict get $settings verilog]] [list link_design [dict get $settings top]]
    lappend lines "set_cmd_units -time ns -capacitance pF"
    lappend lines {*}[split [string trim [dict get $settings constraints]] \n]

    # paths
    foreach path [dict get $settings paths] {
        lassign $path name arguments
        lappend lines [list puts "@@ path $name"] "report_checks $arguments -fields {slew input_pins} -digits 6"
    }

    # timing edges of every instance and whether they are disabled
    # get_timing_edges returns its list inside a list, and the edges'
    # methods are those of OpenSTA's own Tcl interface.
    lappend lines [list puts "@@ edges"] {
        set ep_pairs {}
        foreach ep_instance [get_cells *] {
            foreach ep_edge [concat {*}[get_timing_edges -of_objects $ep_instance]] {
                set ep_from [get_full_name [$ep_edge from_pin]]
                set ep_to [get_full_name [$ep_edge to_pin]]
                set ep_disabled [expr {[$ep_edge is_disabled_constant] || [$ep_edge is_disabled_constraint] || [$ep_edge is_disabled_loop]}]
                puts [list edge $ep_from $ep_to [$ep_edge role] $ep_disabled]
                if {!$ep_disabled && [list $ep_from $ep_to] ni $ep_pairs} {
                    lappend ep_pairs [list $ep_from $ep_to]
                }
            }
        }
    }

    # table lookups of every enabled edge, with the slews OpenSTA feeds them
    lappend lines [list puts "@@ dcalc"] {
        foreach ep_pair $ep_pairs {
            foreach ep_side {max min} {
                puts [list dcalc {*}$ep_pair $ep_side]
                report_dcalc -from [lindex $ep_pair 0] -to [lindex $ep_pair 1] -$ep_side -digits 6
            }
        }
    }

    # slews at every pin and port
    lappend lines [list puts "@@ slews"] {
        foreach ep_pin [concat [get_pins *] [get_ports *]] {
            report_slews -digits 6 $ep_pin
        }
    }
    lappend lines [list puts "@@ end"]
    return "[join $lines \n]\n"
}

# Run OpenSTA on a script and return its output. A missing program, an
# exit status, an error or a warning fails the run.
proc stage_sta::run_sta {program script folder} {
    if {[auto_execok $program] eq ""} {
        error "OpenSTA ($program) is not on PATH"
    }
    set path [file join $folder sta.tcl]
    char::spill $path $script
    set log [file join $folder sta.log]
    set status [catch {exec $program -no_init -no_splash -exit $path 2>@1} output]
    char::spill $log $output
    if {$status} {
        error "OpenSTA stopped with an error (log $log): [lindex [split $output \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp {^(Error|Warning)\y} $line]} {
            error "OpenSTA reports '$line' (log $log)"
        }
    }
    return $output
}

# sections of an OpenSTA output by marker, each one that is expected present
proc stage_sta::sections {output expected} {
    set found {}
    set name ""
    foreach line [split $output \n] {
        if {[regexp {^@@ (.+)$} $line -> marker]} {
            set name $marker
            dict set found $name {}
            continue
        }
        if {$name ne ""} {
            dict lappend found $name $line
        }
    }
    foreach name [concat $expected end] {
        if {![dict exists $found $name]} {
            error "the OpenSTA output has no section '$name'"
        }
        if {$name ne "end" && ![llength [lsearch -all -inline -not -regexp [dict get $found $name] {^\s*$}]]} {
            error "the OpenSTA output's section '$name' is empty"
        }
    }
    return $found
}

# setup time at the endpoint of a path report, with the slews of its pins
proc stage_sta::read_path {name lines} {
    set pins {}
    set setup {}
    set number {(-?[0-9.]+(?:e[-+]?[0-9]+)?)}
    foreach line $lines {
        if {[regexp "^\\s*$number\\s+$number\\s+$number\\s+(\\^|v)\\s+(\\S+)\\s+\\((\\S+)\\)\\s*\$" $line -> slew delay time edge pin cell]} {
            lappend pins [dict create pin $pin cell $cell edge [expr {$edge eq "^" ? "rise" : "fall"}] slew $slew delay $delay time $time]
        } elseif {[regexp "^\\s*$number\\s+$number\\s+library setup time\\s*\$" $line -> delay]} {
            set setup [expr {-$delay}]
        } elseif {![info exists data_arrival] && [regexp {^\s*(-?[0-9.]+)\s+data arrival time\s*$} $line -> arrival]} {
            set data_arrival $arrival
        }
    }
    if {$setup eq "" || ![llength $pins] || ![info exists data_arrival]} {
        error "the path report '$name' has no setup time, pins or arrival"
    }
    return [dict create setup $setup pins $pins arrival $data_arrival]
}

# edges of the edges section: a list of {from to role disabled}
proc stage_sta::read_edges {lines} {
    set edges {}
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 5 || [lindex $line 0] ne "edge" || [lindex $line 4] ni {0 1}} {
            error "cannot read the edge line '$line'"
        }
        lappend edges [lrange $line 1 end]
    }
    return $edges
}

# Table lookups of the dcalc section: a list of records {from to side
# library cell role from_edge to_edge kind axes}, where kind is delay,
# slew, check or constant and axes a dict of table variable to value.
proc stage_sta::read_dcalc {lines} {
    set records {}
    set number {-?[0-9.]+(?:e[-+]?[0-9]+)?}
    set context {}
    set axes {}
    foreach line $lines {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [regexp {^\.+$} $trimmed]} {
            continue
        } elseif {[regexp {^dcalc (\S+) (\S+) (max|min)$} $trimmed -> from to side]} {
            set context [dict create from $from to $to side $side]
        } elseif {[regexp {^Library: (\S+)$} $trimmed -> value]} {
            dict set context library $value
        } elseif {[regexp {^Cell: (\S+)$} $trimmed -> value]} {
            dict set context cell $value
        } elseif {[regexp {^Arc sense: (\S+)$} $trimmed]} {
            continue
        } elseif {[regexp {^Arc type: (.+)$} $trimmed -> value]} {
            dict set context role $value
        } elseif {[regexp {^(\S+) (\^|v) -> (\S+) (\^|v)$} $trimmed -> from_pin from_edge to_pin to_edge]} {
            dict set context from_edge [expr {$from_edge eq "^" ? "rise" : "fall"}]
            dict set context to_edge [expr {$to_edge eq "^" ? "rise" : "fall"}]
            dict set context arc [list $from_pin $to_pin]
            set axes {}
        } elseif {[regexp {^P = \S+ V = \S+ T = \S+$} $trimmed]} {
            continue
        } elseif {[regexp "^(?:-+|\\|)\\s+(\\w+) = ($number)(?: \\(ideal clock\\))?\$" $trimmed -> variable value]} {
            dict set axes $variable $value
        } elseif {[regexp "^Table value constant = $number\$" $trimmed]} {
            set axes constant
        } elseif {[regexp "^(Delay|Slew|Check) = $number\$" $trimmed -> kind]} {
            if {$axes eq "constant"} {
                lappend records [dcalc_record $context constant {}]
            } else {
                lappend records [dcalc_record $context [string tolower $kind] $axes]
            }
            set axes {}
        } elseif {[regexp "^(Table value|PVT scale factor|Driver waveform slew) = $number\$" $trimmed]} {
            continue
        } elseif {[regexp "^(\\|\\s*|v\\s*)?(-+|($number\\s*)+)\$" $trimmed] || [regexp "^$number\\s*\\|(\\s*$number)+\$" $trimmed]} {
            # the neighbourhood of the lookup in the table
            continue
        } else {
            error "cannot read the report_dcalc line '$line'"
        }
    }
    return $records
}

# one record of a table lookup in its context
proc stage_sta::dcalc_record {context kind axes} {
    foreach key {from to side library cell role arc} {
        if {![dict exists $context $key]} {
            error "a report_dcalc table has no $key before it"
        }
    }
    return [dict merge $context [dict create kind $kind axes $axes]]
}

# slews of the slews section: pin -> {rise {min max} fall {min max}}
proc stage_sta::read_slews {lines} {
    set slews {}
    set number {-?[0-9.]+(?:e[-+]?[0-9]+)?}
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {![regexp "^(\\S+) \\^ ($number):($number) v ($number):($number)\$" [string trim $line] -> pin rise_min rise_max fall_min fall_max]} {
            error "cannot read the report_slews line '$line'"
        }
        dict set slews $pin [dict create rise [list $rise_min $rise_max] fall [list $fall_min $fall_max]]
    }
    return $slews
}

# timing types of Liberty that an OpenSTA arc role and its first edge read
proc stage_sta::timing_types {role edge} {
    set clocked [expr {$edge eq "rise" ? "rising" : "falling"}]
    switch -- $role {
        combinational - {Latch D to Q} {return {combinational {}}}
        {Reg Clk to Q} - {Latch En to Q} {return [list ${clocked}_edge]}
        setup {return [list setup_$clocked]}
        hold {return [list hold_$clocked]}
        width {return {min_pulse_width}}
    }
    error "the check knows no Liberty timing type of the arc type '$role'"
}

# Liberty table groups of a lookup: the tables of the timing groups of
# the cell's output or constrained pin related to the first pin
proc stage_sta::tables {libraries record} {
    set library {}
    foreach candidate $libraries {
        if {[dict get $candidate name] eq [dict get $record library]} {
            set library $candidate
        }
    }
    if {$library eq ""} {
        error "OpenSTA names the library [dict get $record library], which no Liberty file given has"
    }
    set cell [dict get $record cell]
    if {![dict exists $library cells $cell]} {
        error "library [dict get $library name] has no cell $cell"
    }
    lassign [dict get $record arc] from_pin to_pin
    set pin [char::named [dict get $library cells $cell] pin $to_pin]
    set edge [dict get $record to_edge]
    if {[dict get $record role] eq "width"} {
        set edge [dict get $record from_edge]
    }
    switch -- [dict get $record kind] {
        delay {set name cell_$edge}
        slew {set name ${edge}_transition}
        default {set name ${edge}_constraint}
    }
    set types [timing_types [dict get $record role] [dict get $record from_edge]]
    set found {}
    foreach timing [char::children $pin timing] {
        set type ""
        if {[char::has_attribute $timing timing_type]} {
            set type [char::attribute $timing timing_type]
        }
        set related ""
        if {[char::has_attribute $timing related_pin]} {
            set related [char::attribute $timing related_pin]
        }
        if {$type ni $types || $related ne $from_pin} continue
        lappend found {*}[char::children $timing $name]
    }
    return [list $library $name $found]
}

# index range of a table for one variable, from the table or its template
proc stage_sta::index_range {library table variable} {
    set template_name [lindex [dict get $table arguments] 0]
    if {![dict exists $library templates $template_name]} {
        error "library [dict get $library name] has no template $template_name"
    }
    set template [dict get $library templates $template_name]
    foreach n {1 2 3} {
        if {![char::has_attribute $template variable_$n]} continue
        if {[char::attribute $template variable_$n] ne $variable} continue
        if {[char::has_attribute $table index_$n]} {
            set index [lindex [char::table_values $table index_$n] 0]
        } else {
            set index [lindex [char::table_values $template index_$n] 0]
        }
        set index [lsort -real $index]
        return [list [lindex $index 0] [lindex $index end]]
    }
    error "template $template_name of library [dict get $library name] has no variable $variable"
}

# instance pin that a table variable reads
proc stage_sta::axis_pin {record variable} {
    set instance [file dirname [dict get $record from]]
    lassign [dict get $record arc] from_pin to_pin
    switch -- $variable {
        input_net_transition - related_pin_transition - input_transition_time {return "$instance/$from_pin"}
        constrained_pin_transition - total_output_net_capacitance {return "$instance/$to_pin"}
    }
    error "the check knows no pin of the table variable $variable"
}

# Judge every table lookup of an enabled edge against its index. The
# result lists the slews outside (which fail), the loads outside and the
# checks of constant value, each as a dict, and counts the lookups.
proc stage_sta::judge {libraries edges records} {
    variable slew_variables
    variable load_variables
    set enabled {}
    foreach edge $edges {
        lassign $edge from to role disabled
        if {!$disabled} {
            lappend enabled [list $from $to $role]
        }
    }
    set outside {}
    set loads_outside {}
    set constants {}
    set judged 0
    foreach record $records {
        if {[list [dict get $record from] [dict get $record to] [dict get $record role]] ni $enabled} continue
        lassign [tables $libraries $record] library name tables
        set arc "[dict get $record cell] [join [dict get $record arc] { to }] ([dict get $record role])"

        # a check of constant value has no index
        if {[dict get $record kind] eq "constant"} {
            if {[llength $tables]} {
                error "OpenSTA reads a constant for $arc, where Liberty has a $name table"
            }
            lappend constants [dict create pin [dict get $record to] arc $arc edge [dict get $record from_edge] side [dict get $record side]]
            continue
        }
        if {![llength $tables]} {
            error "Liberty has no $name table of $arc, which OpenSTA looks up"
        }
        foreach table $tables {
            dict for {variable value} [dict get $record axes] {
                if {$variable ni $slew_variables && $variable ni $load_variables} {
                    error "the check knows no table variable $variable ($arc)"
                }
                lassign [index_range $library $table $variable] low high
                incr judged
                if {$value >= $low && $value <= $high} continue
                set finding [dict create pin [axis_pin $record $variable] variable $variable value $value \
                    low $low high $high table $name arc $arc side [dict get $record side] \
                    edge [expr {$variable eq "related_pin_transition" ? [dict get $record from_edge] : [dict get $record to_edge]}]]
                if {$variable in $slew_variables} {
                    lappend outside $finding
                } else {
                    lappend loads_outside $finding
                }
            }
        }
    }
    if {!$judged} {
        error "the OpenSTA output holds no table lookup of an enabled edge"
    }
    return [dict create outside $outside loads_outside $loads_outside constants $constants judged $judged \
        enabled [llength $enabled] disabled [expr {[llength $edges] - [llength $enabled]}]]
}

# Compare the slew at every load pin with its driver's, scaled by the
# ratio of the threshold spans as OpenSTA scales it. A net without
# parasitics has no slew of its own, so any other difference means that
# the slews the tables are judged on are not those OpenSTA converted.
proc stage_sta::crossings {libraries netlist slews} {
    set stage [subckt $netlist]
    set cells [file join [file dirname $netlist]]
    set drivers {}
    set loads {}

    # the input ports take the thresholds of the first library read
    foreach port [dict get $stage ports] {
        switch -- [dict get $stage classes $port] {
            I {dict set drivers $port [list $port [lindex $libraries 0]]}
            O {dict lappend loads $port [list $port {}]}
        }
    }
    foreach instance [instances $netlist] {
        lassign $instance name cell connected
        set definition [subckt [file join $cells $cell.spice]]
        set library [library_of $libraries $cell]
        foreach port [dict get $definition ports] net $connected {
            switch -- [dict get $definition classes $port] {
                O {dict set drivers $net [list $name/$port $library]}
                I {dict lappend loads $net [list $name/$port $library]}
            }
        }
    }
    set found {}
    dict for {net pins} $loads {
        if {![dict exists $drivers $net]} {
            error "net $net has no driver"
        }
        lassign [dict get $drivers $net] driver driver_library
        foreach entry $pins {
            lassign $entry pin library
            if {$library eq ""} continue
            foreach edge {rise fall} {
                set ratio [expr {([span $library $edge] / [dict get $library derate]) / ([span $driver_library $edge] / [dict get $driver_library derate])}]
                foreach side {0 1} {
                    foreach name [list $driver $pin] {
                        if {![dict exists $slews $name]} {
                            error "the OpenSTA output has no slew at $name"
                        }
                    }
                    set from [lindex [dict get $slews $driver $edge] $side]
                    set to [lindex [dict get $slews $pin $edge] $side]
                    if {abs($to - $from * $ratio) > 2e-6 + 1e-4 * abs($to)} {
                        error [format "OpenSTA has %s ns at %s where %s ns at %s scaled by %.4g gives %s ns" \
                            $to $pin $from $driver $ratio [expr {$from * $ratio}]]
                    }
                    if {$ratio != 1.0 && $side == 1} {
                        lappend found [dict create net $net driver $driver pin $pin edge $edge from $from to $to ratio $ratio \
                            driver_library [dict get $driver_library name] library [dict get $library name]]
                    }
                }
            }
        }
    }
    return $found
}

# Run OpenSTA on a design and judge its table lookups. Settings as for
# script, plus program, folder and netlist (the stage netlist that the
# Verilog came from, for the crossing check, or empty).
proc stage_sta::analyse {settings} {
    set libraries [read_libraries [dict get $settings liberty]]
    set output [run_sta [dict get $settings program] [script $settings] [dict get $settings folder]]
    set expected [concat [lmap path [dict get $settings paths] {string cat "path " [lindex $path 0]}] {edges dcalc slews}]
    set found [sections $output $expected]
    set paths {}
    foreach path [dict get $settings paths] {
        set name [lindex $path 0]
        dict set paths $name [read_path $name [dict get $found "path $name"]]
    }
    set edges [read_edges [dict get $found edges]]
    set records [read_dcalc [dict get $found dcalc]]
    set pin_slews [read_slews [dict get $found slews]]
    set verdict [judge $libraries $edges $records]
    set crossings {}
    if {[dict get $settings netlist] ne ""} {
        set crossings [crossings $libraries [dict get $settings netlist] $pin_slews]
    }
    return [dict merge $verdict [dict create paths $paths edges $edges pin_slews $pin_slews crossings $crossings output $output]]
}

# the pin of a cell instance on a net, by the pin's class in the cell
proc stage_sta::pin_on {netlist instance class} {
    set cells [file dirname $netlist]
    lassign $instance name cell connected
    set definition [subckt [file join $cells $cell.spice]]
    set found {}
    foreach port [dict get $definition ports] net $connected {
        if {[dict get $definition classes $port] eq $class} {
            lappend found [list $port $net]
        }
    }
    return $found
}

# the one instance of a cell in the stage
proc stage_sta::instance_of {netlist cell} {
    set found [lsearch -all -inline -index 1 [instances $netlist] $cell]
    if {[llength $found] != 1} {
        error "$netlist has [llength $found] instances of $cell, where the path needs one"
    }
    return [lindex $found 0]
}

# SDC of the stage and its path reports
proc stage_sta::stage_constraints {settings netlist loads} {
    variable path_cells
    dict with settings {}
    set stage [subckt $netlist]
    set inputs [lmap port [dict get $stage ports] {
        if {[dict get $stage classes $port] ne "I"} continue
        set port
    }]
    set lines [list "create_clock -name clk -period $period \[get_ports CLK\]" \
        "set_propagated_clock \[all_clocks\]" \
        "set_input_transition $clock_slew \[get_ports CLK\]"]
    foreach port $inputs {
        if {$port ne "CLK"} {
            lappend lines "set_input_transition $input_slew \[get_ports $port\]"
        }
    }

    # hold the mode by case analysis
    dict for {port value} $case_analysis {
        lappend lines "set_case_analysis $value \[get_ports $port\]"
    }
    foreach pin [dict get [held_nets $netlist $case_analysis] pins] {
        lassign $pin name value
        lappend lines "set_case_analysis $value \[get_pins $name\]"
    }

    # load every net and FOUT
    dict for {net load} $loads {
        lappend lines [format "set_load %.6f \[get_nets %s\]" $load $net]
    }
    lappend lines "set_load $fout_load \[get_ports FOUT\]"

    # path through the AND's and the multiplexer's outputs to DFF2's D
    set and [instance_of $netlist [dict get $path_cells and]]
    set mux [instance_of $netlist [dict get $path_cells mux]]
    set capture [instance_of $netlist [dict get $path_cells capture]]
    lassign [lindex [pin_on $netlist $and O] 0] and_pin
    lassign [lindex [pin_on $netlist $mux O] 0] mux_pin mux_net
    set data_pin [lindex [lsearch -inline -index 1 [pin_on $netlist $capture I] $mux_net] 0]
    if {$data_pin eq ""} {
        error "[lindex $capture 0] has no input on $mux_net, the multiplexer's output"
    }
    set through "-through [lindex $and 0]/$and_pin -through [lindex $mux 0]/$mux_pin"
    set endpoint [lindex $capture 0]/$data_pin
    lassign [lindex [pin_on $netlist $and O] 0] -> and_net
    set mux_input [lindex [lsearch -inline -index 1 [pin_on $netlist $mux I] $and_net] 0]
    if {$mux_input eq ""} {
        error "[lindex $mux 0] has no input on $and_net, the AND's output"
    }
    set paths [list [list worst "$through -to $endpoint"] [list rise "$through -rise_to $endpoint"] \
        [list fall "$through -fall_to $endpoint"]]

    # The same path from each input of the AND, because in the stage D2
    # rises only when Q1 does, which the worst rising path need not be.
    foreach entry [pin_on $netlist $and I] {
        lassign $entry input net
        foreach edge {rise fall} {
            lappend paths [list "$edge [string tolower $net]" "-through [lindex $and 0]/$input $through -${edge}_to $endpoint"]
        }
    }
    return [dict create constraints [join $lines \n] paths $paths endpoint $endpoint \
        through [list [lindex $and 0]/$and_pin [lindex $mux 0]/$mux_pin] \
        watched [list [lindex $mux 0]/$mux_input $endpoint]]
}

# OpenSTA run of the stage at one corner
proc stage_sta::stage {args} {
    variable root
    variable defaults
    variable libraries
    set settings [dict merge $defaults $args]
    dict with settings {}
    set netlist [file join $root cells ep_div23_gdi.spice]
    set extracted [file join $root build extracted]
    set folder [file join $root build sta_stage $corner]
    set conditions [char::corner $corner]

    # Verilog and wiring loads
    set verilog [file join $folder ep_div23_gdi.v]
    char::spill $verilog [verilog $netlist [file join $root cells]]
    report "wrote $verilog from cells/ep_div23_gdi.spice"
    set stage_extracted [file join $extracted ep_div23_gdi.spice]
    if {![file readable $stage_extracted]} {
        error "cannot read the extracted stage $stage_extracted; run make extract"
    }
    set wires [wire_loads $netlist $stage_extracted [file join $root cells] $extracted]
    dict for {net load} $wires {
        report [format "wiring of %s %.3f fF" $net [expr {$load * 1000}]]
    }

    # Liberty of the corner
    set lib [liberty_folder $lib $corner]
    set liberty [lmap library $libraries {file join $lib ${library}__$corner.lib}]
    set read [read_libraries $liberty]
    foreach library $read {
        check_conditions $library $corner $conditions
    }

    # add the loads that diffusion inputs pass on
    set held [dict get [held_nets $netlist $case_analysis] nets]
    set passed [pass_loads $netlist [file join $root cells] $read $wires $held [dict create FOUT $fout_load]]
    foreach pass [dict get $passed passes] {
        dict with pass {}
        report [format "load passed through %s to %s: %.3f fF on %s less the smallest load of %.3f fF, %.3f fF added" \
            $pin $net [expr {$load * 1000}] $output [expr {$smallest * 1000}] [expr {$added * 1000}]]
    }
    set loads $wires
    dict for {net extra} [dict get $passed added] {
        if {![dict exists $loads $net]} {
            error "net $net has a passed load but no wiring"
        }
        dict set loads $net [expr {[dict get $loads $net] + $extra}]
        report [format "load set on %s: %.3f fF of wiring and %.3f fF passed through" $net \
            [expr {[dict get $wires $net] * 1000}] [expr {$extra * 1000}]]
    }

    # OpenSTA
    set constraints [stage_constraints $settings $netlist $loads]
    report "OpenSTA at $corner with [join [lmap path $liberty {file tail $path}] { and }] from $lib, clock period $period ns, log [file join $folder sta.log]"
    set result [analyse [dict create liberty $liberty verilog $verilog top ep_div23_gdi \
        constraints [dict get $constraints constraints] paths [dict get $constraints paths] \
        program $program folder $folder netlist $netlist]]
    return [dict merge $result [dict create corner $corner endpoint [dict get $constraints endpoint] \
        through [dict get $constraints through] watched [dict get $constraints watched] \
        wires $wires passes [dict get $passed passes] loads $loads folder $folder \
        greatest [greatest_slews $read $netlist [dict get $result pin_slews]]]]
}

# greatest slew at the pins of each library: name -> {pin edge side value}
proc stage_sta::greatest_slews {libraries netlist slews} {
    set cells {}
    foreach instance [instances $netlist] {
        dict set cells [lindex $instance 0] [lindex $instance 1]
    }
    set found {}
    dict for {pin edges} $slews {
        set name [file dirname $pin]
        if {![dict exists $cells $name]} continue
        set library [dict get [library_of $libraries [dict get $cells $name]] name]
        foreach edge {rise fall} {
            foreach side {min max} value [dict get $edges $edge] {
                if {![dict exists $found $library] || $value > [lindex [dict get $found $library] 3]} {
                    dict set found $library [list $pin $edge $side $value]
                }
            }
        }
    }
    return $found
}

# lines that describe a stage result
proc stage_sta::describe {result} {
    set lines {}
    set endpoint [dict get $result endpoint]
    lassign [dict get $result through] and_pin mux_pin
    dict for {name path} [dict get $result paths] {
        set pins [dict get $path pins]
        set data {}
        set mux {}
        foreach pin $pins {
            if {[dict get $pin pin] eq $endpoint} {set data $pin}
            if {[dict get $pin pin] eq $mux_pin} {set mux $pin}
        }
        if {$data eq "" || $mux eq ""} {
            error "the path report '$name' does not pass $mux_pin to $endpoint"
        }
        lappend lines [format "path %s: from %s %s, D %s at %.4f ns, slew %.4f ns at %s and %.4f ns at %s, setup %.4f ns" \
            $name [dict get [lindex $pins 1] pin] [dict get [lindex $pins 1] edge] [dict get $data edge] [dict get $path arrival] \
            [dict get $mux slew] $mux_pin [dict get $data slew] $endpoint [dict get $path setup]]
    }
    foreach pin [dict get $result watched] {
        set edges [dict get $result pin_slews $pin]
        lappend lines [format "slews at %s: rise %.4f ns min, %.4f ns max, fall %.4f ns min, %.4f ns max" $pin \
            {*}[dict get $edges rise] {*}[dict get $edges fall]]
    }
    dict for {library greatest} [dict get $result greatest] {
        lassign $greatest pin edge side value
        lappend lines [format "greatest slew at a pin of %s: %.4f ns at %s %s %s" $library $value $pin $edge $side]
    }
    lappend lines [format "%d table indices judged on %d timing edges, %d edges disabled by the mode's constants" \
        [dict get $result judged] [dict get $result enabled] [dict get $result disabled]]
    set crossings {}
    foreach crossing [dict get $result crossings] {
        dict with crossing {}
        dict lappend crossings [format "slew of %s %s: %.4f ns at %s (%s) is %.4f ns at %%s (%s), a factor of %.4g" \
            $net $edge $from $driver $driver_library $to $library $ratio] $pin
    }
    dict for {text pins} $crossings {
        lappend lines [format $text [join $pins {, }]]
    }
    foreach constant [lsort -unique [lmap item [dict get $result constants] {list [dict get $item pin] [dict get $item arc]}]] {
        lappend lines "constant check, no index: [lindex $constant 0], [lindex $constant 1]"
    }
    foreach load [outside_lines [dict get $result loads_outside]] {
        lappend lines "load outside its index (not judged): $load"
    }
    foreach slew [outside_lines [dict get $result outside]] {
        lappend lines "OUTSIDE $slew"
    }
    return $lines
}

# one line for each pin, edge and side outside an index, with its tables
proc stage_sta::outside_lines {findings} {
    variable slew_variables
    set grouped {}
    foreach finding $findings {
        dict with finding {}
        set unit [expr {$variable in $slew_variables ? "ns" : "pF"}]
        set key [format "%s %s %s: %s %s %s against %s to %s, %s" $pin $edge $side $variable $value $unit $low $high $arc]
        dict lappend grouped $key $table
    }
    set lines {}
    dict for {key tables} $grouped {
        lappend lines "$key, [join [lsort -unique $tables] {, }]"
    }
    return $lines
}

# Options of a command line as a dict, from a table of flag, key and
# the word that the usage shows for its value.
proc stage_sta::options {argv table} {
    if {[llength $argv] % 2} {
        error "option [lindex $argv end] has no value"
    }
    set options {}
    foreach {flag value} $argv {
        set row [lsearch -inline -index 0 -exact $table $flag]
        if {$row eq ""} {
            error "unknown option '$flag'; options: [join [lmap entry $table {string cat [lindex $entry 0] " " [lindex $entry 2]}] {, }]"
        }
        dict set options [lindex $row 1] $value
    }
    return $options
}

# command line: -corner, -lib, -period, -sta
proc stage_sta::main {argv} {
    set options [options $argv {{-corner corner tt|ss|ff|sf|fs} {-lib lib DIR} {-period period NS} {-sta program PROGRAM}}]
    set result [stage {*}$options]
    foreach line [describe $result] {
        report $line
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stage_sta::main $argv} result]} {
        puts "FAIL sta_stage: $result"
        exit 1
    }
    set outside [llength [stage_sta::outside_lines [dict get $result outside]]]
    if {$outside} {
        puts "FAIL sta_stage: $outside slews outside their table's index"
        exit 1
    }
    puts "PASS sta_stage: every slew of [dict get $result judged] table lookups lies inside its index"
}

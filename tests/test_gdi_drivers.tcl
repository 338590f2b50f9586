# GDI energy with real drivers

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root char setup.tcl]
source [file join $::harness_root char libread.tcl]
source [file join $::harness_root char deck.tcl]
source [file join $::harness_root benches run_bench.tcl]

set folder [file join $::harness_root build tests gdi_drivers]
set corner tt
set liberty_path [file join $::harness_root lib ep_weave_gdi__tt.lib]
set load 0.005
set bound 0.1

# Arcs of the GDI cells: the pins that switch (a complement falls as its
# leader rises), and each side state with the output's edge when the
# switching pin rises.
set arcs {
    ep_gdi_and2 A {A} {{B 1} rise}
    ep_gdi_and2 B {B} {{A 1} rise}
    ep_gdi_mux2a A0 {A0} {{S 0 S_N 1 A1 0} rise {S 0 S_N 1 A1 1} rise}
    ep_gdi_mux2a A1 {A1} {{S 1 S_N 0 A0 0} rise {S 1 S_N 0 A0 1} rise}
    ep_gdi_mux2a S {S S_N} {{A0 0 A1 1} rise {A0 1 A1 0} fall}
    ep_gdi_mux2 A0 {A0} {{S 0 A1 0} rise {S 0 A1 1} rise}
    ep_gdi_mux2 A1 {A1} {{S 1 A0 0} rise {S 1 A0 1} rise}
    ep_gdi_mux2 S {S} {{A0 0 A1 1} rise {A0 1 A1 0} fall}
}

# Times of a cycle in ns: the driven pins rise at the first edge and
# fall at the second, and each edge has 10 ns to settle.
set first_edge 1.0
set second_edge 11.0
set cycle_end 21.0
set input_ramp 0.1

# thick-oxide driver of the size of a unit inverter
set driver {
.subckt ep_driver in out dvdd vss
XMP out in dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2.0
XMN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.0
.ends
}

# deck heading: models, netlist and driver
proc drivers_heading {title cells corner} {
    set lines [list "* $title" {.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @SECTION@}]
    foreach cell $cells {
        lappend lines ".include \"@ROOT@/build/extracted/$cell.spice\""
    }
    lappend lines ".temp @TEMP@" ".option klu method=gear reltol=1e-4" [string trim $::driver]
    return $lines
}

# source of a driver's input: high where the pin is low
proc drivers_input_source {name node} {
    set times [list 0 "{${name}_a}" "{t1}" "{${name}_a}" "{t1+ramp}" "{${name}_b}" \
        "{t2}" "{${name}_b}" "{t2+ramp}" "{${name}_a}"]
    return "vin_$name $node 0 pwl([join $times { }])"
}

# Deck of one cell with every input driven from its own supply, and a
# run for each side state of each arc, which prints the energy of
# every supply over the cycle and the pin's transitions.
proc drivers_cell_deck {cell runs vdd} {
    set pins [char::pins $cell]
    set inputs [dict get $pins inputs]
    set output [lindex [dict get $pins outputs] 0]
    set lines [drivers_heading "$cell with inverter drivers" [list $cell] $::corner]
    set parameters [list vdd=$vdd t1=${::first_edge}n t2=${::second_edge}n ramp=${::input_ramp}n]
    foreach pin $inputs {
        lappend parameters ${pin}_a=0 ${pin}_b=0
    }
    lappend lines ".param [join $parameters { }]"
    lappend lines "vvdd [dict get $pins power] 0 {vdd}" "vvss [dict get $pins ground] 0 0"
    foreach pin $inputs {
        lappend lines "vdrv_$pin dvdd_$pin 0 {vdd}"
        lappend lines [drivers_input_source $pin in_$pin]
        lappend lines "xdrv_$pin in_$pin $pin dvdd_$pin [dict get $pins ground] ep_driver"
    }
    lappend lines "cl $output 0 [char::spice [expr {$::load * 1e-12}]]" "xdut [dict get $pins ports] $cell"

    # one run a side state
    lappend lines .control "set num_threads = 1"
    set low [char::spice [expr {0.45 * $vdd}]]
    set high [char::spice [expr {0.60 * $vdd}]]
    set from [char::spice [expr {($::first_edge - 0.5) * 1e-9}]]
    set to [char::spice [expr {$::cycle_end * 1e-9}]]
    set number 0
    foreach run $runs {
        dict for {pin levels} [dict get $run levels] {
            lassign $levels before after
            lappend lines "alterparam ${pin}_a=[char::spice [expr {(1 - $before) * $vdd}]]" \
                "alterparam ${pin}_b=[char::spice [expr {(1 - $after) * $vdd}]]"
        }
        lappend lines reset "tran 5p [char::spice $::cycle_end]n"
        lappend lines "let p_cell = -v([dict get $pins power])*i(vvdd)"
        lappend lines "meas tran e${number}_cell integ p_cell from=$from to=$to"
        set names [list e${number}_cell]
        foreach pin $inputs {
            lappend lines "let p_$pin = -v(dvdd_$pin)*i(vdrv_$pin)"
            lappend lines "meas tran e${number}_[string tolower $pin] integ p_$pin from=$from to=$to"
            lappend names e${number}_[string tolower $pin]
        }
        set pin [dict get $run pin]
        lappend lines "meas tran s${number}_rise trig v($pin) val=$low rise=1 targ v($pin) val=$high rise=1"
        lappend lines "meas tran s${number}_fall trig v($pin) val=$high fall=1 targ v($pin) val=$low fall=1"
        lappend names s${number}_rise s${number}_fall
        lappend lines "print [join $names { }]" "destroy all"
        incr number
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# Deck of the drivers alone, each loaded by the stated capacitance of
# the pin that it drives, rising at the first edge and falling at the second
proc drivers_alone_deck {loads vdd} {
    set lines [drivers_heading "inverter drivers on the GDI pins' capacitance" {} $::corner]
    lappend lines ".param vdd=$vdd t1=${::first_edge}n t2=${::second_edge}n ramp=${::input_ramp}n all_a=[char::spice $vdd] all_b=0"
    lappend lines "vvss vss 0 0" [drivers_input_source all in_all]
    set from [char::spice [expr {($::first_edge - 0.5) * 1e-9}]]
    set to [char::spice [expr {$::cycle_end * 1e-9}]]
    set measures {}
    set names {}
    set number 0
    foreach {name capacitance} $loads {
        lappend lines "vdrv_$number dvdd_$number 0 {vdd}" "xdrv_$number in_all out_$number dvdd_$number vss ep_driver" \
            "c_$number out_$number 0 [char::spice [expr {$capacitance * 1e-12}]]"
        lappend measures "let p_$number = -v(dvdd_$number)*i(vdrv_$number)" "meas tran d$number integ p_$number from=$from to=$to"
        lappend names d$number
        incr number
    }
    lappend lines .control "set num_threads = 1" "tran 5p [char::spice $::cycle_end]n" {*}$measures \
        "print [join $names { }]" .endc .end
    return "[join $lines \n]\n"
}

# run one deck in its own folder and return its figures
proc drivers_simulate {name text} {
    set run_folder [file join $::folder $name]
    file mkdir $run_folder
    char::spill [file join $run_folder .spiceinit] "set num_threads=1\n"
    set filled [bench::fill $text $::corner]
    char::spill [file join $run_folder $name.sp] $filled
    set here [pwd]
    cd $run_folder
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    set output [char::slurp [file join $run_folder $name.log] "the ngspice log of $name"]
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    return [bench::parse $output [bench::expected $filled]]
}

# internal_power table of an output related to a pin
proc drivers_power_table {library cell output pin table} {
    set found {}
    foreach power [char::children [char::named [char::named $library cell $cell] pin $output] internal_power] {
        if {[char::attribute $power related_pin] eq $pin} {
            lappend found {*}[char::children $power $table]
        }
    }
    if {[llength $found] != 1} {
        error "$cell $output has [llength $found] $table tables related to $pin, not one"
    }
    set group [lindex $found 0]
    return [dict create slews [lindex [char::table_values $group index_1] 0] \
        loads [lindex [char::table_values $group index_2] 0] values [char::table_values $group values]]
}

# entry of a table at a slew between its index points and at one of its loads
proc drivers_interpolate {table slew load} {
    set slews [dict get $table slews]
    set column [lsearch -real [dict get $table loads] $load]
    if {$column < 0} {
        error "the table has no load of $load pF"
    }
    if {$slew < [lindex $slews 0] || $slew > [lindex $slews end]} {
        error [format "slew %.4g ns lies outside the index %s to %s ns" $slew [lindex $slews 0] [lindex $slews end]]
    }
    for {set i 0} {$i < [llength $slews] - 1} {incr i} {
        set a [lindex $slews $i]
        set b [lindex $slews $i+1]
        if {$slew <= $b} break
    }
    set va [lindex [dict get $table values] $i $column]
    set vb [lindex [dict get $table values] $i+1 $column]
    return [expr {$va + ($vb - $va) * ($slew - $a) / ($b - $a)}]
}

# stated capacitance of an input pin, pF
proc drivers_capacitance {library cell pin} {
    set group [char::named [char::named $library cell $cell] pin $pin]
    if {![char::has_attribute $group capacitance]} {
        error "$cell pin $pin states no capacitance"
    }
    return [char::attribute $group capacitance]
}

# what a power tool reports for one cycle, J: the Liberty energy of both
# output edges plus half C V^2 a transition of the load and of each
# switching pin
proc drivers_tool_energy {rise fall load capacitances vdd} {
    set energy [expr {($rise + $fall) * 1e-12 + $load * 1e-12 * $vdd * $vdd}]
    foreach capacitance $capacitances {
        set energy [expr {$energy + $capacitance * 1e-12 * $vdd * $vdd}]
    }
    return $energy
}

# the greatest of the side states' drawn energies, with its index
proc drivers_greatest {energies} {
    if {![llength $energies]} {
        error "no side state was measured"
    }
    set best 0
    for {set i 1} {$i < [llength $energies]} {incr i} {
        if {[lindex $energies $i] > [lindex $energies $best]} {
            set best $i
        }
    }
    return [list [lindex $energies $best] $best]
}

# whether the power tool's figure lies within the bound of the drawn energy
proc drivers_within {tool drawn bound} {
    if {$drawn <= 0} {
        error [format "the drivers and the cell drew %.4g J, not a positive energy" $drawn]
    }
    return [expr {abs($tool - $drawn) <= $bound * $drawn}]
}

puts "interpolation, bounds and worst side"
set table [dict create slews {0.025 0.05 0.1} loads {0.001 0.005} values {{1.0 -10.0} {2.0 -20.0} {4.0 -40.0}}]
test drivers_interpolate_point {drivers_interpolate $table 0.05 0.005} -20.0
test drivers_interpolate_between {format %.6f [drivers_interpolate $table 0.075 0.005]} -30.000000
test drivers_interpolate_first {drivers_interpolate $table 0.025 0.001} 1.0
test_error drivers_interpolate_below {drivers_interpolate $table 0.0249 0.005} "slew 0.0249 ns lies outside*"
test_error drivers_interpolate_above {drivers_interpolate $table 0.1001 0.005} "slew 0.1001 ns lies outside*"
test_error drivers_interpolate_load {drivers_interpolate $table 0.05 0.002} "the table has no load of 0.002 pF"
test drivers_within_inside_high {drivers_within 1.099e-14 1e-14 0.1} 1
test drivers_within_past_high {drivers_within 1.101e-14 1e-14 0.1} 0
test drivers_within_inside_low {drivers_within 0.901e-14 1e-14 0.1} 1
test drivers_within_past_low {drivers_within 0.899e-14 1e-14 0.1} 0
test_error drivers_within_negative {drivers_within 1e-14 -1e-15 0.1} "*not a positive energy"
test drivers_greatest_first {drivers_greatest {3e-14 2e-14}} {3e-14 0}
test drivers_greatest_second {drivers_greatest {2e-14 3e-14}} {3e-14 1}
test_error drivers_greatest_none {drivers_greatest {}} "no side state was measured"
test drivers_tool_terms {format %.4e [drivers_tool_energy -0.01 -0.03 0.005 {0.003} 3.3]} 4.7120e-14

puts "garbled and missing inputs"
test_error drivers_garbled_output {bench::parse "e0_cell = 1.2e-14x\n" {e0_cell}} "cannot parse line*"
test_error drivers_missing_output {bench::parse "e0_cell = 1.2e-14\n" {e0_cell e0_a}} "figure e0_a is missing*"
set bare [char::read_liberty {library (nokit) { cell (ep_gdi_and2) { pin (A) { direction : input; } } }}]
test_error drivers_missing_capacitance {drivers_capacitance $bare ep_gdi_and2 A} "ep_gdi_and2 pin A states no capacitance"
test_error drivers_missing_table {drivers_power_table $bare ep_gdi_and2 A A rise_power} "*has 0 rise_power tables related to A, not one"

# Compare each arc of a library with the cell and its real drivers.
# The power tool's figure for a cycle is the Liberty energy of both
# output edges at the pin's measured transitions, plus half C V^2 a
# transition of the load and of each switching pin. The drawn energy is
# that of every supply, the cell's and each driver's, less each
# switching driver's own energy, which is what it draws driving the
# pin's stated capacitance alone less that capacitor's C V^2. A cycle
# runs 20 ns, so leakage (under 0.1 nW) adds under 2 aJ and is left
# out. Liberty states the greatest energy of the side states, which is
# compared with the greatest drawn.
proc drivers_compare {library vdd prefix arcs} {
    set results {}
    set alone_loads {}
    set by_cell {}
    foreach {cell pin switching sides} $arcs {
        foreach switch $switching {
            lappend alone_loads $cell.$switch [drivers_capacitance $library $cell $switch]
        }
        foreach {side out_edge} $sides {
            set levels {}
            foreach input [dict get [char::pins $cell] inputs] {
                if {$input eq $pin} {
                    dict set levels $input {0 1}
                } elseif {$input in $switching} {
                    dict set levels $input {1 0}
                } elseif {[dict exists $side $input]} {
                    set level [dict get $side $input]
                    dict set levels $input [list $level $level]
                } else {
                    error "$cell arc $pin: no level for $input"
                }
            }
            dict lappend by_cell $cell [dict create pin $pin levels $levels out_edge $out_edge side $side]
        }
    }
    set alone_loads [lsort -unique -stride 2 $alone_loads]
    set alone [drivers_simulate ${prefix}alone [drivers_alone_deck $alone_loads $vdd]]
    set own {}
    set number 0
    foreach {name capacitance} $alone_loads {
        dict set own $name [expr {[dict get $alone d$number] - $capacitance * 1e-12 * $vdd * $vdd}]
        incr number
    }

    foreach cell [dict keys $by_cell] {
        set runs [dict get $by_cell $cell]
        set figures [drivers_simulate $prefix$cell [drivers_cell_deck $cell $runs $vdd]]
        set number 0
        foreach run $runs {
            set total [dict get $figures e${number}_cell]
            foreach input [dict get [char::pins $cell] inputs] {
                set total [expr {$total + [dict get $figures e${number}_[string tolower $input]]}]
            }
            set pin [dict get $run pin]
            set drivers 0.0
            dict for {input levels} [dict get $run levels] {
                if {[lindex $levels 0] != [lindex $levels 1]} {
                    set drivers [expr {$drivers + [dict get $own $cell.$input]}]
                }
            }
            dict lappend results [list $cell $pin] [dict create side [dict get $run side] out_edge [dict get $run out_edge] \
                drawn [expr {$total - $drivers}] drivers $drivers \
                rise_slew [expr {[dict get $figures s${number}_rise] * 1e9}] fall_slew [expr {[dict get $figures s${number}_fall] * 1e9}]]
            incr number
        }
    }
    return $results
}

# the power tool's figure of one side state's cycle
proc drivers_tool_side {library cell pin switching output measured vdd} {
    set in_rise [expr {[dict get $measured out_edge] eq "rise"}]
    set rise_slew [dict get $measured [expr {$in_rise ? "rise_slew" : "fall_slew"}]]
    set fall_slew [dict get $measured [expr {$in_rise ? "fall_slew" : "rise_slew"}]]
    set rise [drivers_interpolate [drivers_power_table $library $cell $output $pin rise_power] $rise_slew $::load]
    set fall [drivers_interpolate [drivers_power_table $library $cell $output $pin fall_power] $fall_slew $::load]
    set capacitances [lmap input $switching {drivers_capacitance $library $cell $input}]
    return [drivers_tool_energy $rise $fall $::load $capacitances $vdd]
}

# judge every arc of a library; returns {name verdict ...}
proc drivers_judge {library vdd prefix arcs} {
    set results [drivers_compare $library $vdd $prefix $arcs]
    set verdicts {}
    foreach {cell pin switching sides} $arcs {
        set measured [dict get $results [list $cell $pin]]
        set drawn [lmap side $measured {dict get $side drawn}]
        lassign [drivers_greatest $drawn] greatest index
        set tools {}
        foreach side $measured {
            puts [format "  %-12s %-2s %-22s drawn %6.1f fJ (drivers' own %5.1f), transitions %.4f / %.4f ns" \
                $cell $pin [dict get $side side] [expr {[dict get $side drawn] * 1e15}] [expr {[dict get $side drivers] * 1e15}] \
                [dict get $side rise_slew] [dict get $side fall_slew]]
            lappend tools [drivers_tool_side $library $cell $pin $switching Y $side $vdd]
        }
        set tool [tcl::mathfunc::max {*}$tools]
        set ok [drivers_within $tool $greatest $::bound]
        puts [format "  %-12s %-2s greatest drawn %6.1f fJ, power tool %6.1f fJ (%+.1f %%)" $cell $pin \
            [expr {$greatest * 1e15}] [expr {$tool * 1e15}] [expr {($tool / $greatest - 1) * 100}]]
        lappend verdicts ${cell}_$pin $ok
    }
    return $verdicts
}

set vdd [dict get [bench::corner $corner] vdd]
puts "every GDI arc at $corner, $load pF on Y, driven by inverters from their own supplies"
set started [clock milliseconds]
set library [char::read_liberty [char::slurp $liberty_path]]
if {[catch {drivers_judge $library $vdd "" $arcs} verdicts]} {
    harness_result drivers_ran 0 $verdicts
    set verdicts {}
}
foreach {name ok} $verdicts {
    test drivers_[string range $name 7 end] {set ok} 1
}
puts [format "  simulations took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

# Characterise ep_gdi_and2 in a copy of the characteriser that counts
# each input as its ideal source's exchange, and judge its arcs again.
puts "ep_gdi_and2 from a copy of the characteriser with the ideal sources' exchange"
set started [clock milliseconds]
set copy [file join $folder planted]
set caught [expr {![catch {
    file delete -force $copy
    file mkdir [file join $copy signoff] [file join $copy build extracted]
    foreach part {char cells lef} {
        file copy [file join $::harness_root $part] [file join $copy $part]
    }
    foreach name {ep_weave.limits.toml ep_weave_corners.toml} {
        file copy [file join $::harness_root signoff $name] [file join $copy signoff $name]
    }
    file copy [file join $::harness_root build extracted ep_gdi_and2.spice] [file join $copy build extracted]
    exec patch -p1 -d $copy -i [file join $::harness_root tests cases gdi_drivers ideal_input_energy.patch]
    exec tclsh [file join $copy char characterise.tcl] ep_gdi_and2 $corner 2>@1
    set planted_path [file join $copy ep_weave_gdi__$corner.lib]
    set script "source [list [file join $copy char liberty.tcl]]
        char::spill [list $planted_path] \[char::liberty ep_weave_gdi $corner \[list \[char::read_results $corner ep_gdi_and2\]\] [list [file join $copy lef]]\]"
    exec tclsh << $script
    set planted [char::read_liberty [char::slurp $planted_path]]
    set planted_verdicts [drivers_judge $planted $vdd planted_ [lrange $arcs 0 7]]
    if {[llength $planted_verdicts] != 4} {
        error "the copy gave [llength $planted_verdicts] words of verdicts, not two arcs"
    }
    set failing [lsearch -all -inline -exact [dict values $planted_verdicts] 0]
    if {![llength $failing]} {
        error "every arc of ep_gdi_and2 passes with the ideal sources' exchange"
    }
} message]}]
harness_result drivers_planted_ideal_exchange $caught $message
puts [format "  the copy took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

harness_done

# hand figures of the GDI characterisation

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root char libread.tcl]

# text of a file
proc char_hand_slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# cell group of the library
proc char_hand_cell {library name} {
    foreach cell [char::children $library cell] {
        if {[lindex [dict get $cell arguments] 0] eq $name} {
            return $cell
        }
    }
    error "the library has no cell $name"
}

# pin group of a cell
proc char_hand_pin {cell name} {
    foreach pin [char::children $cell pin] {
        if {[lindex [dict get $pin arguments] 0] eq $name} {
            return $pin
        }
    }
    error "cell [dict get $cell arguments] has no pin $name"
}

# Liberty capacitance of an input, fF
proc char_hand_capacitance {cell name} {
    return [expr {[char::attribute [char_hand_pin $cell $name] capacitance] * 1000}]
}

# group of type kind under Y with a related pin
proc char_hand_arc {cell kind related} {
    foreach group [char::children [char_hand_pin $cell Y] $kind] {
        if {[char::attribute $group related_pin] eq $related} {
            return $group
        }
    }
    error "cell [dict get $cell arguments] has no $kind related to $related"
}

# table entry at one input slew (ns) and one load (pF)
proc char_hand_entry {arc table slew load} {
    set group {}
    foreach child [dict get $arc groups] {
        if {[dict get $child type] eq $table} {
            set group $child
        }
    }
    if {$group eq ""} {
        error "no $table table"
    }
    set row [lsearch -real [lindex [char::table_values $group index_1] 0] $slew]
    set column [lsearch -real [lindex [char::table_values $group index_2] 0] $load]
    if {$row < 0 || $column < 0} {
        error "$table has no point at slew $slew ns and load $load pF"
    }
    return [lindex [char::table_values $group values] $row $column]
}

# sum of a list
proc char_hand_sum {values} {
    return [tcl::mathop::+ {*}$values]
}

# whether a value lies within a share of a hand figure
proc char_hand_within {value hand share} {
    return [expr {abs($value - $hand) <= $share * abs($hand)}]
}

# wiring capacitors on one node of a cell, fF
proc char_hand_wiring_on {cell node} {
    set values {}
    foreach {one other value} [dict get $::wiring $cell] {
        if {$node eq $one || $node eq $other} {
            lappend values $value
        }
    }
    return $values
}

# wiring capacitor between two nodes of a cell, fF
proc char_hand_wiring_between {cell first second} {
    foreach {one other value} [dict get $::wiring $cell] {
        if {[lsort [list $one $other]] eq [lsort [list $first $second]]} {
            return $value
        }
    }
    error "$cell has no wiring capacitor between $first and $second"
}

puts "reading lib/ep_weave_gdi__tt.lib"
set library [char::read_liberty [char_hand_slurp [file join $::harness_root lib ep_weave_gdi__tt.lib]]]
set vdd [char::attribute $library nom_voltage]
set low [char::attribute $library slew_lower_threshold_pct_fall]
set high [char::attribute $library slew_upper_threshold_pct_fall]
set and2 [char_hand_cell $library ep_gdi_and2]

# Operating points read once with ngspice at tt and 25 C, each deck of
# tests/cases/char_hand filled and run as benches/run_bench.tcl does.
# nfet_points.sp, a W 1.0 um L 0.5 um nfet_g5v0d10v5:
#   gate at VDD, drain 2.16 V, source 0: 335.02 uA, vdsat 0.929 V,
#   threshold 0.845 V; source at 1.1 V: 121.26 uA
#   follower, gate and drain at VDD, source at 0, 0.4125, 0.825,
#   1.2375 and 1.65 V: 347.46, 265.73, 186.66, 111.67, 44.93 uA
# pass_points.sp, a W 1.0 um L 0.5 um pfet_g5v0d10v5:
#   threshold with its channel and body at VDD: 0.870 V
# gdi_levels.sp, the extracted ep_gdi_and2 and ep_gdi_mux2 at DC:
#   ep_gdi_and2 Y with A B = 11: 2.665 V, 01: 0.868 V, 00: 0.826 V, 10: 0 V
#   ep_gdi_mux2 Y with A0 A1 S = 000: 0.826 V, 010: 0.868 V,
#   111 and 011: 2.665 V, 100: VDD
#   junctions on Y with A = B = 1: n-type drain 0.291 fF, p-type 0.437 fF
#   junctions on Y at 0 (ep_gdi_and2, A B = 10): n-type 0.431 fF,
#   p-type 0.308 fF, and at VDD (ep_gdi_mux2, A0 A1 S = 100): n-type
#   0.281 fF, p-type 0.520 fF
#   PMOS threshold with A = B = 0: 1.332 V
set pull_full 335.02e-6
set pull_source 1.1
set pull_partial 121.26e-6
set vdsat 0.929
set vtn 0.845
set vtp 0.870
set follower {347.46e-6 265.73e-6 186.66e-6 111.67e-6 44.93e-6}
set levels_dc {and2_11 2.665 and2_01 0.868 and2_00 0.826 and2_10 0.0
    mux2_000 0.826 mux2_010 0.868 mux2_111 2.665 mux2_011 2.665 mux2_100 3.3}
set junction_n 0.291e-15
set junction_p 0.437e-15
set junction_ends {n {0.431e-15 0.281e-15} p {0.308e-15 0.520e-15}}

# Wiring capacitors of build/extracted, which the repository does not
# hold, printed by gdi_wiring.sp: the two nodes that each joins and its
# value in fF.
set wiring {
    ep_gdi_and2 {
        A B 0.03558  A VDD 0.17674  A VSS 0.42361  A Y 0.12146
        B VDD 0.00277  B VSS 0.18306  B Y 0.04978  VDD VSS 1.25289
        VDD Y 0.04901  VSS Y 0.3021
    }
    ep_gdi_mux2 {
        A0 A1 0.04696  A0 S 0.09928  A0 VDD 0.06746  A0 VSS 0.08742
        A0 Y 0.09779  A1 S 0.0275  A1 VDD 0.01174  A1 VSS 0.10324
        A1 Y 0.03948  S VDD 0.1841  S VSS 0.27501  S Y 0.13042
        VDD VSS 1.76465  VDD Y 0.05654  VSS Y 0.183
    }
    ep_gdi_mux2a {
        A0 S 0.16835  A0 S_N 0.04203  A0 VDD 0.04903  A0 VSS 0.22817
        A0 Y 0.12739  A1 S 0.07171  A1 S_N 0.03958  A1 VDD 0.1348
        A1 VSS 0.15103  A1 Y 0.18893  S S_N 0.15997  S VDD 0.18397
        S VSS 0.32872  S Y 0.3245  S_N VDD 0.18574  S_N VSS 0.19109
        S_N Y 0.22727  VDD VSS 2.29039  VDD Y 0.06394  VSS Y 0.0427
    }
}

# Thick-oxide constants of the bins that ngspice picks at W 1.0 um and
# L 0.5 um, nhv_model.49 and phv_model.42 in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice:
# toxe 11.6 and 11.75 nm with epsrox 3.9, and cgso = cgdo of 2.754679e-10
# and 1.94171e-10 F/m (sw_func_tox_hv_ratio is 1 at tt).
set oxide_n [expr {3.9 * 8.8542e-12 / 11.6e-9}]
set oxide_p [expr {3.9 * 8.8542e-12 / 11.75e-9}]
set overlap_n 2.754679e-10
set overlap_p 1.94171e-10
set area 0.5e-12
set width 1.0e-6

# the least input transition of the GDI tables, ns
set least_slew [lindex [char::table_values [char::named $library lu_table_template delay_template] index_1] 0 0]

puts "delay of ep_gdi_and2, B falling with A high, [format %g $least_slew] ns and 20 fF"
# The NMOS with its gate at VDD works as a current source set by B, its
# source. Its current falls about linearly with B and vanishes near
# Voff, found from the two pull-down currents. Over the ramp it grows
# linearly in time from zero for the last Voff/VDD of the ramp and
# removes I0 T Voff / (2 VDD). Once B is at 0 the full current I0
# carries Y the rest of the way to VDD/2. Y starts at its DC level with
# A = B = 1, and its own capacitance is the wiring on Y, both drain
# junctions and both gate-drain overlaps.
set ramp [expr {$least_slew * 1e-9 / (($high - $low) / 100.0)}]
set own [expr {[char_hand_sum [char_hand_wiring_on ep_gdi_and2 Y]] * 1e-15 + $junction_n + $junction_p + ($overlap_n + $overlap_p) * $width}]
set capacitance [expr {20e-15 + $own}]
set start [dict get $levels_dc and2_11]
set cutoff [expr {$pull_source * $pull_full / ($pull_full - $pull_partial)}]
set charge [expr {$capacitance * ($start - $vdd / 2)}]
set window [expr {$ramp * $cutoff / $vdd}]
set early [expr {$pull_full * $window / 2}]
set crossing [expr {$ramp + ($charge - $early) / $pull_full}]
set hand_fall [expr {($crossing - $ramp / 2) * 1e9}]
set arc [char_hand_arc $and2 timing B]
set fall [char_hand_entry $arc cell_fall $least_slew 0.02]
set rise [char_hand_entry $arc cell_rise $least_slew 0.02]
puts [format "  ramp %.1f ps, Voff %.3f V, C %.2f fF, start %.3f V, ramp removes %.2f of %.2f fC" \
    [expr {$ramp * 1e12}] $cutoff [expr {$capacitance * 1e15}] $start [expr {$early * 1e15}] [expr {$charge * 1e15}]]
puts [format "  hand %.4f ns, Liberty cell_fall %.4f ns (%+.1f %%)" $hand_fall $fall [expr {($fall / $hand_fall - 1) * 100}]]

# check that the NMOS stays saturated
# Its vdsat is largest with the full gate drive, and Y stays above VDD/2
# while B is at 0, so Y - B exceeds vdsat for the whole measurement.
test char_hand_delay_saturated {expr {$vdsat < $vdd / 2}} 1

# check that Y crosses after the ramp
test char_hand_delay_after_ramp {expr {$charge > $early}} 1

# compare with the falling table
# Within 25 % of the hand figure, which a factor of 2 would leave, and so
# would the rising table's 0.218 ns. The hand figure leaves out the
# charge that B's own coupling to Y moves and treats the current below
# Voff as a straight line, each worth a few percent.
test char_hand_delay_b_fall {char_hand_within $fall $hand_fall 0.25} 1

# build the rising figure
# B rising with A high lets the NMOS charge Y as a follower whose current
# falls as Y rises. From the middle of B's ramp it charges C from 0 to
# VDD/2 in C times the integral of dV/I, taken by Simpson's rule over
# the five follower currents.
set step [expr {$vdd / 8}]
set weights {1 4 2 4 1}
set sum 0.0
foreach current $follower weight $weights {
    set sum [expr {$sum + $weight / $current}]
}
set hand_rise [expr {$capacitance * $step / 3 * $sum * 1e9}]
puts [format "  rising edge: hand %.4f ns, Liberty cell_rise %.4f ns (%+.1f %%)" $hand_rise $rise [expr {($rise / $hand_rise - 1) * 100}]]

# check the sense of the edge
test char_hand_delay_rise_not_fall {char_hand_within $fall $hand_rise 0.25} 0
test char_hand_delay_fall_not_rise {char_hand_within $rise $hand_fall 0.25} 0

puts "capacitance of pin A of ep_gdi_and2"
# The Liberty figure is the greatest charge over swing of any side state
# and edge. It comes with B low and A rising, because Y then falls from
# its DC level (0.826 V) to 0 while A rises, so every capacitance between
# A and Y carries VDD plus that drop. The hand figure adds that drop over
# VDD times the gate-drain overlaps and Cw(A,Y). With B high Y rises with
# A and the charge is smaller.
set miller [expr {(($overlap_n + $overlap_p) * $width + [char_hand_wiring_between ep_gdi_and2 A Y] * 1e-15) * [dict get $levels_dc and2_00] / $vdd}]
set channel_n [expr {$oxide_n * $area}]
set channel_p [expr {$oxide_p * $area}]
set overlap [expr {2 * ($overlap_n + $overlap_p) * $width}]
set wiring_pin [expr {[char_hand_sum [char_hand_wiring_on ep_gdi_and2 A]] * 1e-15}]

# The PMOS channel is left out because it never inverts in that state.
# Its gate stays at or above 0 V while its channel sits between VSS and
# 0.826 V, less than its threshold of 1.332 V with the body at VDD, so it
# adds only a depletion charge. The NMOS channel is counted at its drawn
# area over the whole swing, which overstates it, because its capacitive
# length L - 2 dlc is 0.37 um (dlc 6.5995e-8 m in nhv_model.49) and
# below its threshold only a depletion charge flows. The two errors pull
# opposite ways.
set hand_pin [expr {($channel_n + $overlap + $wiring_pin + $miller) * 1e15}]
set full_pin [expr {$hand_pin + $channel_p * 1e15}]
set liberty_pin [char_hand_capacitance $and2 A]
puts [format "  Cox %.3f and %.3f fF/um2: NMOS channel %.3f, overlaps %.3f, wiring %.3f, Miller %.3f fF" \
    [expr {$oxide_n * 1e3}] [expr {$oxide_p * 1e3}] [expr {$channel_n * 1e15}] [expr {$overlap * 1e15}] \
    [expr {$wiring_pin * 1e15}] [expr {$miller * 1e15}]]
puts [format "  hand %.3f fF, Liberty %.3f fF (%+.1f %%), with the PMOS channel %.3f fF" \
    $hand_pin $liberty_pin [expr {($liberty_pin / $hand_pin - 1) * 100}] $full_pin]

# compare with the Liberty
# Within 20 % of the hand figure, which a factor of 2 would leave, and
# so would counting the PMOS channel in full.
test char_hand_pin_a {char_hand_within $liberty_pin $hand_pin 0.2} 1
test char_hand_pin_a_no_pmos_channel {char_hand_within $liberty_pin $full_pin 0.2} 0

puts "energy of every GDI arc at [format %g $least_slew] ns and 10 fF"
# The energy drawn from every source is rebuilt from the internal energy
# by adding what the power tool adds: half C V^2 of the load and of each
# switching input's Liberty capacitance. Leakage over the run is under
# 1 aJ and is left out.
set load 10e-15
set levels_end {}
foreach line [split [char_hand_slurp [file join $::harness_root doc gdi_levels.md]] \n] {
    if {[regexp {^\| (ep_gdi_\w+) \| tt \| ([0-9.]+) \| ([0-9.]+) \|} $line -> cell least greatest]} {
        dict set levels_end $cell [list $least $greatest]
    }
}
lassign [dict get $levels_end ep_gdi_and2] and2_low and2_high
lassign [dict get $levels_end ep_gdi_mux2] mux2_low mux2_high

# Devices of each cell from its netlist in cells/, as type, drain, gate
# and source, all W 1.0 um and L 0.5 um. Each node that a drain or a
# source touches carries one diffusion of that type, 0.29 um2 drawn and
# 2.58 um around like the drains of gdi_levels.sp (on Y of ep_gdi_mux2a
# in two halves).
set devices {
    ep_gdi_and2 {{p Y A VSS} {n Y A B}}
    ep_gdi_mux2 {{n Y S A1} {p Y S A0}}
    ep_gdi_mux2a {{p Y S A0} {n Y S_N A0} {n A1 S Y} {p A1 S_N Y}}
}

# Junction capacitance of one diffusion: the least and the greatest of
# its two ends, which bound a fall, and their mean, which a rise takes
# for a swing across the whole supply.
set junction {}
dict for {type ends} $junction_ends {
    dict set junction least $type [tcl::mathfunc::min {*}$ends]
    dict set junction greatest $type [tcl::mathfunc::max {*}$ends]
    dict set junction mean $type [expr {[char_hand_sum $ends] / 2}]
}

# Inversion charge of a channel turned fully on, at its drawn area: an
# NMOS with its channel at 0 and a PMOS with its channel at VDD.
set inversion [dict create n [expr {$oxide_n * $area * ($vdd - $vtn)}] p [expr {$oxide_p * $area * ($vdd - $vtp)}]]

# capacitors of a cell and its load, each as two nodes and a value in F
proc char_hand_capacitors {cell choice} {
    set capacitors [list [list Y VSS $::load]]
    foreach {one other value} [dict get $::wiring $cell] {
        lappend capacitors [list $one $other [expr {$value * 1e-15}]]
    }
    set diffusions {}
    foreach device [dict get $::devices $cell] {
        lassign $device type drain gate source
        set overlap [expr {($type eq "n" ? $::overlap_n : $::overlap_p) * $::width}]
        lappend capacitors [list $gate $drain $overlap] [list $gate $source $overlap]
        dict set diffusions [list $drain $type] 1
        dict set diffusions [list $source $type] 1
    }
    foreach key [dict keys $diffusions] {
        lassign $key node type
        set body [expr {$type eq "n" ? "VSS" : "VDD"}]
        lappend capacitors [list $node $body [dict get $::junction $choice $type]]
    }
    return $capacitors
}

# levels of every node at the start and the end of a side state, V
proc char_hand_levels {side to} {
    set start [dict create VDD $::vdd VSS 0.0 Y [dict get $side from]]
    set end [dict create VDD $::vdd VSS 0.0 Y $to]
    dict for {pin pair} [dict get $side inputs] {
        dict set start $pin [expr {[lindex $pair 0] * $::vdd}]
        dict set end $pin [expr {[lindex $pair 1] * $::vdd}]
    }
    return [list $start $end]
}

# nodes of the high group
# The library counts every input at the rail on which its driver ends
# the edge, so a run draws VDD times the net charge that VDD, every
# input ending at VDD, and Y on a rise deliver. Y joins them on a rise
# because it then takes its charge from one of them. A falling input
# costs nothing, because its driver sinks the charge to ground.
proc char_hand_high {end rise} {
    set high {}
    dict for {node level} $end {
        if {$node ne "Y" && $level == $::vdd} {
            lappend high $node
        }
    }
    if {$rise} {
        lappend high Y
    }
    return $high
}

# charge that the high group delivers into the capacitors, C
# The group delivers the change of charge on its own plate of every
# capacitor that joins it to a node outside it. A capacitor with both
# plates inside the group or both outside costs it nothing.
proc char_hand_capacitor_charge {capacitors start end high} {
    set charge 0.0
    foreach capacitor $capacitors {
        lassign $capacitor one other value
        set inside [expr {$one in $high}]
        if {$inside == ($other in $high)} continue
        if {!$inside} {
            lassign [list $other $one] one other
        }
        set swing [expr {([dict get $end $one] - [dict get $start $one]) - ([dict get $end $other] - [dict get $start $other])}]
        set charge [expr {$charge + $value * $swing}]
    }
    return $charge
}

# whether a device's channel is inverted from end to end
proc char_hand_inverted {type levels gate drain source} {
    set on [expr {$type eq "n" ? $::vdd : 0.0}]
    set channel [expr {$type eq "n" ? 0.0 : $::vdd}]
    return [expr {[dict get $levels $gate] == $on && [dict get $levels $drain] == $channel && [dict get $levels $source] == $channel}]
}

# channel charges of a side state, C, and the count of PMOS wells
# A channel that fills or empties with its gate in one group and both
# ends in the other passes its charge between the groups. One that
# empties between a high and a low node sends it either way (split). A
# PMOS whose gate ends at 0 while its gate or channel falls takes
# depletion charge from its well at VDD.
proc char_hand_channels {cell start end high} {
    set filled 0.0
    set split 0.0
    set wells 0
    foreach device [dict get $::devices $cell] {
        lassign $device type drain gate source
        set before [char_hand_inverted $type $start $gate $drain $source]
        set after [char_hand_inverted $type $end $gate $drain $source]
        if {$before != $after} {
            if {($drain in $high) != ($source in $high)} {
                set split [expr {$split + [dict get $::inversion $type]}]
            } elseif {($gate in $high) != ($drain in $high)} {
                set filled [expr {$filled + [dict get $::inversion $type]}]
            }
        }
        set falling 0
        foreach node [list $gate $drain $source] {
            if {[dict get $end $node] < [dict get $start $node]} {
                set falling 1
            }
        }
        if {$type eq "p" && [dict get $end $gate] == 0 && $falling} {
            incr wells
        }
    }
    return [dict create filled $filled split $split wells $wells]
}

# hand energy of one side state of an output rise, J
# Y's load and own capacitance to nodes at 0 cost C VDD dV, whichever
# input delivers the charge, and a rising input's capacitance to nodes
# at 0 costs C VDD^2. Y's p-type drain and its coupling to VDD or to a
# high input cost nothing, because VDD or that input takes back the
# charge that the source puts into them. A channel that fills under a
# gate of the other group draws its charge from the high group, and one
# that empties between a high and a low node sends about half its charge
# each way.
proc char_hand_rise {cell side} {
    lassign [char_hand_levels $side [dict get $side to]] start end
    set high [char_hand_high $end 1]
    set charge [char_hand_capacitor_charge [char_hand_capacitors $cell mean] $start $end $high]
    set channels [char_hand_channels $cell $start $end $high]
    return [expr {$::vdd * ($charge + [dict get $channels filled] + [dict get $channels split] / 2)}]
}

# bounds of one side state of an output fall, J
# Y's charge goes to VSS or into a falling input, so the load costs
# nothing. The high group delivers the charge of its coupling to Y and
# to the falling inputs, of Y's p-type drain on the n-well, and of a
# rising input's pin. The lower bound counts these alone, at Y's highest
# end level and the least junction capacitance. The upper bound takes
# Y's lowest end level and the greatest junction capacitance, and adds
# every channel that fills from the high group, the whole of every
# split channel, and Cox VDD for each PMOS well. That is more than the
# depletion layer under a gate at 0 in a well at VDD holds, because the
# layer and the oxide share the VDD between them.
proc char_hand_fall {cell side} {
    lassign [dict get $side to] lowest highest
    lassign [char_hand_levels $side $highest] start end
    set high [char_hand_high $end 0]
    set lower [expr {$::vdd * [char_hand_capacitor_charge [char_hand_capacitors $cell least] $start $end $high]}]
    lassign [char_hand_levels $side $lowest] start end
    set charge [char_hand_capacitor_charge [char_hand_capacitors $cell greatest] $start $end $high]
    set channels [char_hand_channels $cell $start $end $high]
    set well [expr {$::oxide_p * $::area * $::vdd}]
    set upper [expr {$::vdd * ($charge + [dict get $channels filled] + [dict get $channels split] + [dict get $channels wells] * $well)}]
    return [list $lower $upper]
}

# Side states of every arc from the cell netlists: each input's level
# before and after the edge, and Y's level at the start and the end. Y
# starts at its DC level. A rise through an NMOS ends at the least high
# level of doc/gdi_levels.md, and a fall through a PMOS between the DC
# level and the greatest low level there. An NMOS passes a low input as
# 0 V and a PMOS passes a high input as VDD.
set arcs [list \
    ep_gdi_and2 A {A} rise [list \
        [dict create inputs {A {0 1} B {1 1}} from [dict get $levels_dc and2_01] to $and2_high]] \
    ep_gdi_and2 A {A} fall [list \
        [dict create inputs {A {1 0} B {1 1}} from [dict get $levels_dc and2_11] to [list [dict get $levels_dc and2_01] $and2_low]]] \
    ep_gdi_and2 B {B} rise [list \
        [dict create inputs {A {1 1} B {0 1}} from [dict get $levels_dc and2_10] to $and2_high]] \
    ep_gdi_and2 B {B} fall [list \
        [dict create inputs {A {1 1} B {1 0}} from [dict get $levels_dc and2_11] to {0.0 0.0}]] \
    ep_gdi_mux2 A0 {A0} rise [list \
        [dict create inputs {A0 {0 1} A1 {0 0} S {0 0}} from [dict get $levels_dc mux2_000] to $vdd] \
        [dict create inputs {A0 {0 1} A1 {1 1} S {0 0}} from [dict get $levels_dc mux2_010] to $vdd]] \
    ep_gdi_mux2 A0 {A0} fall [list \
        [dict create inputs {A0 {1 0} A1 {0 0} S {0 0}} from $vdd to [list [dict get $levels_dc mux2_000] $mux2_low]] \
        [dict create inputs {A0 {1 0} A1 {1 1} S {0 0}} from $vdd to [list [dict get $levels_dc mux2_010] $mux2_low]]] \
    ep_gdi_mux2 A1 {A1} rise [list \
        [dict create inputs {A0 {0 0} A1 {0 1} S {1 1}} from 0.0 to $mux2_high] \
        [dict create inputs {A0 {1 1} A1 {0 1} S {1 1}} from 0.0 to $mux2_high]] \
    ep_gdi_mux2 A1 {A1} fall [list \
        [dict create inputs {A0 {0 0} A1 {1 0} S {1 1}} from [dict get $levels_dc mux2_011] to {0.0 0.0}] \
        [dict create inputs {A0 {1 1} A1 {1 0} S {1 1}} from [dict get $levels_dc mux2_111] to {0.0 0.0}]] \
    ep_gdi_mux2 S {S} rise [list \
        [dict create inputs {A0 {0 0} A1 {1 1} S {0 1}} from [dict get $levels_dc mux2_010] to $mux2_high] \
        [dict create inputs {A0 {1 1} A1 {0 0} S {1 0}} from 0.0 to $vdd]] \
    ep_gdi_mux2 S {S} fall [list \
        [dict create inputs {A0 {0 0} A1 {1 1} S {1 0}} from [dict get $levels_dc mux2_011] to [list [dict get $levels_dc mux2_010] $mux2_low]] \
        [dict create inputs {A0 {1 1} A1 {0 0} S {0 1}} from [dict get $levels_dc mux2_100] to {0.0 0.0}]] \
    ep_gdi_mux2a A0 {A0} rise [list \
        [dict create inputs {A0 {0 1} A1 {0 0} S {0 0} S_N {1 1}} from 0.0 to $vdd] \
        [dict create inputs {A0 {0 1} A1 {1 1} S {0 0} S_N {1 1}} from 0.0 to $vdd]] \
    ep_gdi_mux2a A0 {A0} fall [list \
        [dict create inputs {A0 {1 0} A1 {0 0} S {0 0} S_N {1 1}} from $vdd to {0.0 0.0}] \
        [dict create inputs {A0 {1 0} A1 {1 1} S {0 0} S_N {1 1}} from $vdd to {0.0 0.0}]] \
    ep_gdi_mux2a A1 {A1} rise [list \
        [dict create inputs {A0 {0 0} A1 {0 1} S {1 1} S_N {0 0}} from 0.0 to $vdd] \
        [dict create inputs {A0 {1 1} A1 {0 1} S {1 1} S_N {0 0}} from 0.0 to $vdd]] \
    ep_gdi_mux2a A1 {A1} fall [list \
        [dict create inputs {A0 {0 0} A1 {1 0} S {1 1} S_N {0 0}} from $vdd to {0.0 0.0}] \
        [dict create inputs {A0 {1 1} A1 {1 0} S {1 1} S_N {0 0}} from $vdd to {0.0 0.0}]] \
    ep_gdi_mux2a S {S S_N} rise [list \
        [dict create inputs {A0 {0 0} A1 {1 1} S {0 1} S_N {1 0}} from 0.0 to $vdd] \
        [dict create inputs {A0 {1 1} A1 {0 0} S {1 0} S_N {0 1}} from 0.0 to $vdd]] \
    ep_gdi_mux2a S {S S_N} fall [list \
        [dict create inputs {A0 {0 0} A1 {1 1} S {1 0} S_N {0 1}} from $vdd to {0.0 0.0}] \
        [dict create inputs {A0 {1 1} A1 {0 0} S {0 1} S_N {1 0}} from $vdd to {0.0 0.0}]]]

# compare each arc
# A rise must lie within 25 % of its hand figure, which a factor of 2
# would leave. The hand figures leave out the depletion charge that an
# NMOS gate or channel gains over its body at 0 as it rises, the current
# that passes from one data input to the other while both devices of a
# mux conduct, and the share of the drawn channel area outside the
# capacitive length, each worth under a tenth of the figure. A fall must
# lie between its bounds. Every arc's fall draws less than half of its
# rise, and every fall's upper bound lies below the rise of its arc, so
# a swapped edge fails both comparisons, which the swapped test of each
# arc shows.
set rebuilt {}
set hands {}
foreach {name pin switching edge sides} $arcs {
    set cell [char_hand_cell $library $name]
    set capacitances {}
    foreach group [char::children $cell pin] {
        if {[char::attribute $group direction] eq "input"} {
            dict set capacitances [lindex [dict get $group arguments] 0] [expr {[char::attribute $group capacitance] * 1000}]
        }
    }
    set internal [expr {[char_hand_entry [char_hand_arc $cell internal_power $pin] ${edge}_power $least_slew 0.01] * 1e-12}]
    set energy [expr {$internal + 0.5 * $load * $vdd * $vdd}]
    foreach input $switching {
        set energy [expr {$energy + 0.5 * $vdd * $vdd * [dict get $capacitances $input] * 1e-15}]
    }
    dict set rebuilt $name $pin $edge $energy
    set label [format "  %-12s %-2s %-4s" $name $pin $edge]
    set test char_hand_energy_[string range $name 7 end]_[string tolower $pin]_$edge

    if {$edge eq "rise"} {
        set hand [tcl::mathfunc::max {*}[lmap side $sides {char_hand_rise $name $side}]]
        dict set hands $name $pin rise $hand
        puts [format "%s rebuilt %6.1f fJ, hand %6.1f fJ (%+.1f %%)" $label [expr {$energy * 1e15}] \
            [expr {$hand * 1e15}] [expr {($energy / $hand - 1) * 100}]]
        test $test {char_hand_within $energy $hand 0.25} 1
    } else {
        set bounds [lmap side $sides {char_hand_fall $name $side}]
        set lower [tcl::mathfunc::max {*}[lmap pair $bounds {lindex $pair 0}]]
        set upper [tcl::mathfunc::max {*}[lmap pair $bounds {lindex $pair 1}]]
        dict set hands $name $pin fall [list $lower $upper]
        puts [format "%s rebuilt %6.1f fJ, bounds %5.1f to %5.1f fJ" $label [expr {$energy * 1e15}] \
            [expr {$lower * 1e15}] [expr {$upper * 1e15}]]
        test $test {expr {$energy >= $lower && $energy <= $upper}} 1
    }
}

# check that a swapped edge fails
# The fall's rebuilt figure is held against the rise's band and the
# rise's against the fall's bounds.
dict for {name pins} $hands {
    dict for {pin edges} $pins {
        set hand [dict get $edges rise]
        lassign [dict get $edges fall] lower upper
        set rise [dict get $rebuilt $name $pin rise]
        set fall [dict get $rebuilt $name $pin fall]
        puts [format "  %-12s %-2s swapped: fall %5.1f fJ against the rise band %5.1f to %5.1f fJ, rise %5.1f fJ against the fall bounds %4.1f to %4.1f fJ" \
            $name $pin [expr {$fall * 1e15}] [expr {0.75 * $hand * 1e15}] [expr {1.25 * $hand * 1e15}] \
            [expr {$rise * 1e15}] [expr {$lower * 1e15}] [expr {$upper * 1e15}]]
        test char_hand_energy_[string range $name 7 end]_[string tolower $pin]_swapped \
            {expr {[char_hand_within $fall $hand 0.25] || ($rise >= $lower && $rise <= $upper)}} 0
    }
}

puts "energy of A rising in ep_gdi_and2 against the study"
# make study-gdi-energy gave 41.55 fJ from B and -6.32 fJ from VDD over
# 10 ns, while A delivered 6.87 fC, which a driver at VDD draws at
# 22.67 fJ, so the study stands at 57.90 fJ under the library's rule.
# Its input rose in 0.1 ns and it integrated for 10 ns, so Y reached
# 2.235 V, while a grid run ends 3.27 ns after the start at Y's high
# level of 2.144 V or a little above. The missing 0.09 V on 10.7 fF
# costs about 3.2 fJ, or 5.5 %, and the slower ramp changes the energy by
# about 0.05 fJ from one row to the next, so the Liberty must come within
# 10 % of the study, which a factor of 2 would leave.
set study_b 41.55e-15
set study_vdd -6.32e-15
set study_a_charge 6.87e-15
set study [expr {$study_b + $vdd * $study_a_charge + $study_vdd}]
set energy [dict get $rebuilt ep_gdi_and2 A rise]
puts [format "  rebuilt %.2f fJ, study %.2f fJ (%+.1f %%)" [expr {$energy * 1e15}] [expr {$study * 1e15}] \
    [expr {($energy / $study - 1) * 100}]]
test char_hand_energy_study {char_hand_within $energy $study 0.1} 1

harness_done

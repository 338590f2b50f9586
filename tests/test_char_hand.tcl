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
# pass_points.sp, 0.1 V across each device:
#   NMOS with gate at VDD about 1.07 V: 3.683 kohm
#   PMOS with gate at 0 about 2.06 V: 15.93 kohm
#   both in parallel about 1.65 V: 5.954 kohm
#   PMOS threshold with its channel and body at VDD: 0.870 V
# gdi_levels.sp, the extracted ep_gdi_and2 and ep_gdi_mux2 at DC:
#   ep_gdi_and2 Y with A B = 11: 2.665 V, 01: 0.868 V, 00: 0.826 V, 10: 0 V
#   ep_gdi_mux2 Y with A0 A1 S = 000: 0.826 V, 001: 0.868 V,
#   111 and 011: 2.665 V
#   junctions on Y with A = B = 1: n-type drain 0.291 fF, p-type 0.437 fF
#   PMOS threshold with A = B = 0: 1.332 V
set pull_full 335.02e-6
set pull_source 1.1
set pull_partial 121.26e-6
set vdsat 0.929
set vtn 0.845
set vtp 0.870
set follower {347.46e-6 265.73e-6 186.66e-6 111.67e-6 44.93e-6}
set nmos_resistance 3683.0
set pmos_resistance 15930.0
set gate_resistance 5954.0
set levels_dc {and2_11 2.665 and2_01 0.868 and2_00 0.826 and2_10 0.0
    mux2_000 0.826 mux2_001 0.868 mux2_111 2.665 mux2_011 2.665}
set junction_n 0.291e-15
set junction_p 0.437e-15

# Wiring capacitors of build/extracted, in fF, which the repository does
# not hold: on Y, Cw3 Cw6 Cw8 Cw9 of ep_gdi_and2, Cw4 Cw8 Cw11 Cw13 Cw14
# of ep_gdi_mux2 and Cw4 Cw9 Cw13 Cw16 Cw18 Cw19 of ep_gdi_mux2a, and on
# A of ep_gdi_and2, Cw0 to Cw3, of which Cw3 joins A and Y.
set wiring_y {ep_gdi_and2 {0.12146 0.04978 0.04901 0.3021}
    ep_gdi_mux2 {0.09779 0.03948 0.13042 0.05654 0.183}
    ep_gdi_mux2a {0.12739 0.18893 0.3245 0.22727 0.06394 0.0427}}
set wiring_a {0.03558 0.17674 0.42361 0.12146}
set wiring_ay 0.12146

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

puts "delay of ep_gdi_and2, B falling with A high, 0.025 ns and 20 fF"
# The NMOS with its gate at VDD works as a current source set by B, its
# source. Its current falls about linearly with B and vanishes near
# Voff, found from the two pull-down currents. Over the ramp it grows
# linearly in time from zero for the last Voff/VDD of the ramp and
# removes I0 T Voff / (2 VDD). Once B is at 0 the full current I0
# carries Y the rest of the way to VDD/2. Y starts at its DC level with
# A = B = 1, and its own capacitance is the wiring on Y, both drain
# junctions and both gate-drain overlaps.
set ramp [expr {0.025e-9 / (($high - $low) / 100.0)}]
set own [expr {[char_hand_sum [dict get $wiring_y ep_gdi_and2]] * 1e-15 + $junction_n + $junction_p + ($overlap_n + $overlap_p) * $width}]
set capacitance [expr {20e-15 + $own}]
set start [dict get $levels_dc and2_11]
set cutoff [expr {$pull_source * $pull_full / ($pull_full - $pull_partial)}]
set charge [expr {$capacitance * ($start - $vdd / 2)}]
set window [expr {$ramp * $cutoff / $vdd}]
set early [expr {$pull_full * $window / 2}]
set crossing [expr {$ramp + ($charge - $early) / $pull_full}]
set hand_fall [expr {($crossing - $ramp / 2) * 1e9}]
set arc [char_hand_arc $and2 timing B]
set fall [char_hand_entry $arc cell_fall 0.025 0.02]
set rise [char_hand_entry $arc cell_rise 0.025 0.02]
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
set miller [expr {(($overlap_n + $overlap_p) * $width + $wiring_ay * 1e-15) * [dict get $levels_dc and2_00] / $vdd}]
set channel_n [expr {$oxide_n * $area}]
set channel_p [expr {$oxide_p * $area}]
set overlap [expr {2 * ($overlap_n + $overlap_p) * $width}]
set wiring [expr {[char_hand_sum $wiring_a] * 1e-15}]

# The PMOS channel is left out because it never inverts in that state.
# Its gate stays at or above 0 V while its channel sits between VSS and
# 0.826 V, less than its threshold of 1.332 V with the body at VDD, so it
# adds only a depletion charge. The NMOS channel is counted at its drawn
# area over the whole swing, which overstates it, because its capacitive
# length L - 2 dlc is 0.37 um (dlc 6.5995e-8 m in nhv_model.49) and
# below its threshold only a depletion charge flows. The two errors pull
# opposite ways.
set hand_pin [expr {($channel_n + $overlap + $wiring + $miller) * 1e15}]
set full_pin [expr {$hand_pin + $channel_p * 1e15}]
set liberty_pin [char_hand_capacitance $and2 A]
puts [format "  Cox %.3f and %.3f fF/um2: NMOS channel %.3f, overlaps %.3f, wiring %.3f, Miller %.3f fF" \
    [expr {$oxide_n * 1e3}] [expr {$oxide_p * 1e3}] [expr {$channel_n * 1e15}] [expr {$overlap * 1e15}] \
    [expr {$wiring * 1e15}] [expr {$miller * 1e15}]]
puts [format "  hand %.3f fF, Liberty %.3f fF (%+.1f %%), with the PMOS channel %.3f fF" \
    $hand_pin $liberty_pin [expr {($liberty_pin / $hand_pin - 1) * 100}] $full_pin]

# compare with the Liberty
# Within 20 % of the hand figure, which a factor of 2 would leave, and
# so would counting the PMOS channel in full.
test char_hand_pin_a {char_hand_within $liberty_pin $hand_pin 0.2} 1
test char_hand_pin_a_no_pmos_channel {char_hand_within $liberty_pin $full_pin 0.2} 0

puts "energy of every GDI arc at 0.025 ns and 10 fF"
# The energy drawn from every source is rebuilt from the internal energy
# by adding what the power tool adds: half C V^2 of the load and of each
# switching input's Liberty capacitance. Leakage over the run is under
# 1 aJ and is left out.
set load 10e-15
set run 3.0e-9
set levels_end {}
foreach line [split [char_hand_slurp [file join $::harness_root doc gdi_levels.md]] \n] {
    if {[regexp {^\| (ep_gdi_\w+) \| tt \| ([0-9.]+) \| ([0-9.]+) \|} $line -> cell least greatest]} {
        dict set levels_end $cell [list $least $greatest]
    }
}
lassign [dict get $levels_end ep_gdi_and2] and2_low and2_high
lassign [dict get $levels_end ep_gdi_mux2] mux2_low mux2_high

# Y's own capacitance is its wiring and the n-type drain junction, whose
# total area is the same in the three cells. The p-type drain sits on
# VDD, which takes back on a rise what the source delivered into it.
proc char_hand_own {cell} {
    return [expr {[char_hand_sum [dict get $::wiring_y $cell]] * 1e-15 + $::junction_n}]
}

# channel charge of a device turned fully on
# A PMOS whose channel ends at VDD is filled from the data source at VDD,
# and an NMOS whose channel ends at 0 under a held gate draws its charge
# from that gate's source at VDD.
set fill_p [expr {$oxide_p * $area * ($vdd - $vtp)}]
set fill_n [expr {$oxide_n * $area * ($vdd - $vtn)}]

# energy that a ramp from 0 to VDD delivers into C through R
# A diffusion input delivers Y's charge while it still ramps, below VDD,
# so its rise costs less than C VDD dV. Y follows the input through R,
# the pass path's resistance at the middle of Y's travel, until it
# reaches its end level or the run ends.
proc char_hand_ramp_energy {capacitance resistance from to ramp run} {
    set tau [expr {$resistance * $capacitance}]
    set steps 20000
    set step [expr {($ramp + $run) / $steps}]
    set level $from
    set energy 0.0
    for {set k 1} {$k <= $steps} {incr k} {
        set input [expr {min($::vdd, $::vdd * $k * $step / $ramp)}]
        if {$input <= $level || $level >= $to} continue
        set rise [expr {min(($input - $level) * $step / $tau, $to - $level)}]
        set level [expr {$level + $rise}]
        set energy [expr {$energy + $input * $capacitance * $rise}]
    }
    return $energy
}

# hand energy of one side state of an output rise, J
proc char_hand_rise {cell side} {
    set capacitance [expr {$::load + [char_hand_own $cell]}]
    set from [dict get $side from]
    set to [dict get $side to]
    set extra [expr {[dict get $side fill] * $::vdd * $::fill_p}]
    if {[dict get $side source] eq "held"} {
        return [expr {$capacitance * $::vdd * ($to - $from) + $extra}]
    }
    set resistance [dict get $side resistance]
    return [expr {[char_hand_ramp_energy $capacitance $resistance $from $to $::ramp $::run] + $extra}]
}

# bounds of one side state of an output fall, J
# The load's charge goes to VSS or into a falling input, which takes it
# at no more than Y's own level. The sources deliver only the charge of
# a rising input's pin, an NMOS channel under a held gate, and Y's own
# capacitance, every one at no more than VDD.
proc char_hand_fall {cell side capacitances} {
    set own [char_hand_own $cell]
    set from [dict get $side from]
    set to [dict get $side to]
    set upper [expr {[dict get $side fill] * $::vdd * $::fill_n + $::vdd * $own * ($from - $to)}]
    foreach input [dict get $side rising] {
        set upper [expr {$upper + $::vdd * $::vdd * [dict get $capacitances $input] * 1e-15}]
    }
    set lower [expr {-0.5 * ($::load + $own) * ($from * $from - $to * $to)}]
    foreach input [dict get $side falling] {
        set lower [expr {$lower - $::vdd * $::vdd * [dict get $capacitances $input] * 1e-15}]
    }
    return [list $lower $upper]
}

# Side states of every arc, from the cell netlists: the source of Y's
# charge on a rise (held at VDD, or the ramp itself through a pass path),
# Y's levels at the start and end of the run, whether a channel is
# filled at the end, and which inputs rise and fall. Reduced levels at
# the end of a run come from doc/gdi_levels.md and starting levels from
# the DC points. An NMOS passes a low input as 0 V and a PMOS passes a
# high input as VDD.
set and2_11 [dict get $levels_dc and2_11]
set arcs [list \
    ep_gdi_and2 A {A} rise [list \
        [dict create source held from [dict get $levels_dc and2_01] to $and2_high fill 0]] \
    ep_gdi_and2 A {A} fall [list \
        [dict create from $and2_11 to $and2_low fill 0 rising {} falling A]] \
    ep_gdi_and2 B {B} rise [list \
        [dict create source ramp resistance $nmos_resistance from 0.0 to $and2_high fill 0]] \
    ep_gdi_and2 B {B} fall [list \
        [dict create from $and2_11 to 0.0 fill 1 rising {} falling B]] \
    ep_gdi_mux2 A0 {A0} rise [list \
        [dict create source ramp resistance $pmos_resistance from [dict get $levels_dc mux2_000] to $vdd fill 1] \
        [dict create source ramp resistance $pmos_resistance from [dict get $levels_dc mux2_001] to $vdd fill 1]] \
    ep_gdi_mux2 A0 {A0} fall [list \
        [dict create from $vdd to $mux2_low fill 0 rising {} falling A0]] \
    ep_gdi_mux2 A1 {A1} rise [list \
        [dict create source ramp resistance $nmos_resistance from 0.0 to $mux2_high fill 0]] \
    ep_gdi_mux2 A1 {A1} fall [list \
        [dict create from [dict get $levels_dc mux2_011] to 0.0 fill 1 rising {} falling A1] \
        [dict create from [dict get $levels_dc mux2_111] to 0.0 fill 1 rising {} falling A1]] \
    ep_gdi_mux2 S {S} rise [list \
        [dict create source held from [dict get $levels_dc mux2_001] to $mux2_high fill 0] \
        [dict create source held from 0.0 to $vdd fill 1]] \
    ep_gdi_mux2 S {S} fall [list \
        [dict create from $vdd to 0.0 fill 0 rising S falling {}] \
        [dict create from [dict get $levels_dc mux2_011] to $mux2_low fill 0 rising {} falling S]] \
    ep_gdi_mux2a A0 {A0} rise [list \
        [dict create source ramp resistance $gate_resistance from 0.0 to $vdd fill 1]] \
    ep_gdi_mux2a A0 {A0} fall [list \
        [dict create from $vdd to 0.0 fill 1 rising {} falling A0]] \
    ep_gdi_mux2a A1 {A1} rise [list \
        [dict create source ramp resistance $gate_resistance from 0.0 to $vdd fill 1]] \
    ep_gdi_mux2a A1 {A1} fall [list \
        [dict create from $vdd to 0.0 fill 1 rising {} falling A1]] \
    ep_gdi_mux2a S {S S_N} rise [list \
        [dict create source held from 0.0 to $vdd fill 1]] \
    ep_gdi_mux2a S {S S_N} fall [list \
        [dict create from $vdd to 0.0 fill 0 rising S falling S_N] \
        [dict create from $vdd to 0.0 fill 0 rising S_N falling S]]]

# compare each arc
# A rise must lie within 25 % of its hand figure. The hand figures leave
# out the coupling between Y and the switching input and the charge that
# the inputs' junctions return to VDD, each worth up to about a tenth of
# the load's. A factor of 2 leaves that band, and so does a swapped edge,
# because no fall draws more than 25 fJ while every rise draws over 40.
# A fall must lie between its bounds, whose upper end every rise at this
# point exceeds.
set rebuilt {}
foreach {name pin switching edge sides} $arcs {
    set cell [char_hand_cell $library $name]
    set capacitances {}
    foreach group [char::children $cell pin] {
        if {[char::attribute $group direction] eq "input"} {
            dict set capacitances [lindex [dict get $group arguments] 0] [expr {[char::attribute $group capacitance] * 1000}]
        }
    }
    set internal [expr {[char_hand_entry [char_hand_arc $cell internal_power $pin] ${edge}_power 0.025 0.01] * 1e-12}]
    set energy [expr {$internal + 0.5 * $load * $vdd * $vdd}]
    foreach input $switching {
        set energy [expr {$energy + 0.5 * $vdd * $vdd * [dict get $capacitances $input] * 1e-15}]
    }
    dict set rebuilt $name $pin $edge $energy
    set label [format "  %-12s %-2s %-4s" $name $pin $edge]
    set test char_hand_energy_[string range $name 7 end]_[string tolower $pin]_$edge

    if {$edge eq "rise"} {
        set hand [tcl::mathfunc::max {*}[lmap side $sides {char_hand_rise $name $side}]]
        set note ""
        if {[dict get [lindex $sides 0] source] eq "ramp"} {
            set plain [tcl::mathfunc::max {*}[lmap side $sides {
                expr {($load + [char_hand_own $name]) * $vdd * ([dict get $side to] - [dict get $side from]) + [dict get $side fill] * $vdd * $fill_p}
            }]]
            set note [format ", plain C VDD dV %.1f fJ" [expr {$plain * 1e15}]]
        }
        puts [format "%s rebuilt %6.1f fJ, hand %6.1f fJ (%+.1f %%)%s" $label [expr {$energy * 1e15}] \
            [expr {$hand * 1e15}] [expr {($energy / $hand - 1) * 100}] $note]
        test $test {char_hand_within $energy $hand 0.25} 1
    } else {
        set bounds [lmap side $sides {char_hand_fall $name $side $capacitances}]
        set lower [tcl::mathfunc::max {*}[lmap pair $bounds {lindex $pair 0}]]
        set upper [tcl::mathfunc::max {*}[lmap pair $bounds {lindex $pair 1}]]
        puts [format "%s rebuilt %6.1f fJ, bounds %6.1f to %5.1f fJ" $label [expr {$energy * 1e15}] \
            [expr {$lower * 1e15}] [expr {$upper * 1e15}]]
        test $test {expr {$energy >= $lower && $energy <= $upper}} 1
    }
}

puts "energy of A rising in ep_gdi_and2 against the study"
# The study's sources gave 41.6 fJ from B, 9.7 fJ from A and -6.3 fJ
# from VDD, 45.0 fJ in all. Its input rose in 0.1 ns and it integrated
# for 10 ns, so Y reached 2.24 V, while a grid run ends 3.27 ns after
# the start at Y's high level of 2.144 V or a little above. The missing
# 0.1 V on 10.8 fF costs about 3.4 fJ, or 8 %, and the slower ramp
# changes the energy by about 0.1 fJ from one row to the next, so the
# Liberty must come within 10 % of the study, which a factor of 2 would
# leave.
set study 45.0e-15
set energy [dict get $rebuilt ep_gdi_and2 A rise]
puts [format "  rebuilt %.2f fJ, study %.2f fJ (%+.1f %%)" [expr {$energy * 1e15}] [expr {$study * 1e15}] \
    [expr {($energy / $study - 1) * 100}]]
test char_hand_energy_study {char_hand_within $energy $study 0.1} 1

harness_done

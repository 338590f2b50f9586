# energy bench of the stage against a hand sum of C V^2 f

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root char setup.tcl]
source [file join $::harness_root tests decks.tcl]
source [file join $::harness_root tests capacitance.tcl]
source [file join $::harness_root benches energy.tcl]

# Sum of the upward moves of a waveform between two times. A move counts
# once the waveform has turned by a tenth of VDD, so that ripple and
# coupling bumps on a settled node add nothing.
proc hand_rises {times values from until vdd} {
    set turn [expr {0.1 * $vdd}]
    set total 0.0
    set low {}
    set high {}
    set rising {}
    foreach t $times v $values {
        if {$t < $from || $t > $until} continue
        if {$low eq ""} {
            set low $v
            set high $v
            continue
        }
        if {$rising eq "" || $rising} {
            if {$v > $high} {
                set high $v
            } elseif {$high - $v >= $turn} {
                # a rise from low to high has ended
                if {$rising eq "1"} {
                    set total [expr {$total + $high - $low}]
                }
                set rising 0
                set low $v
            }
            if {$rising eq "" && $v - $low >= $turn} {
                set rising 1
            }
        } else {
            if {$v < $low} {
                set low $v
            } elseif {$v - $low >= $turn} {
                set rising 1
                set high $v
            }
        }
    }
    if {$rising eq "1"} {
        set total [expr {$total + $high - $low}]
    }
    return $total
}

# capacitance on each net, net -> farads, from every capacitor it is a
# plate of
proc hand_loads {capacitors} {
    set loads {}
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        if {$a eq $b} continue
        foreach net [list $a $b] {
            if {![dict exists $loads $net]} {
                dict set loads $net 0.0
            }
            dict set loads $net [expr {[dict get $loads $net] + $farads}]
        }
    }
    return $loads
}

# column of a net of the stage in the deck
proc hand_column {net} {
    set ports {CLK clk MC mc MC_N mcn FOUT fout VDD vdd VSS vss}
    if {[dict exists $ports $net]} {
        return v([dict get $ports $net])
    }
    return v(xdut.[string tolower $net])
}

puts "hand rises of a ramp, a pulse and a bump"
test energy_hand_rises_ramp {hand_rises {0 1 2 3} {0 1 2 3} 0 3 3.3} 3.0
test energy_hand_rises_pulse {hand_rises {0 1 2 3 4} {0 3 3 0 0} 0 4 3.3} 3.0
test energy_hand_rises_bump {hand_rises {0 1 2 3 4} {0 0.2 0 0.2 0} 0 4 3.3} 0.0

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    error "PDK_ROOT is not set"
}
set netlist [file join $::harness_root build extracted ep_div23_gdi.spice]
set scratch [file join $::harness_root build tests energy_hand]
file delete -force $scratch
file mkdir [file join $scratch bench] [file join $scratch hand]
set vdd 3.3

# the bench at tt, as signoff runs it
puts "running the energy bench at tt"
char::spill [file join $scratch bench header.spice] \
    ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n.temp 25\n.param vdd=3.3\n"
char::spill [file join $scratch bench .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
array set ::env [list SIGNOFF_DIR [file join $scratch bench] SIGNOFF_HEADER [file join $scratch bench header.spice] \
    SIGNOFF_NETLIST $netlist SIGNOFF_CORNER tt SIGNOFF_SEED "" SIGNOFF_VDD 3.3]
set ::env(SPICE_USERINIT_DIR) [file join $scratch bench]
proc divider::report {text} {}
set figures {}
if {[catch {printed energy::main} lines]} {
    harness_result energy_hand_bench 0 "error: $lines"
    harness_done
}
foreach line $lines {
    if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    }
}
test energy_hand_bench {dict exists $figures gdi_div3_uw} 1

# the node swings of the same stage in a deck of the test's own
puts "running tests/cases/energy_hand/ep_div23_gdi.sp"
set capacitors [hand_capacitors $netlist]
set loads [hand_loads $capacitors]
set nets [lsort [dict keys $loads]]
set text [char::slurp [file join $::harness_root tests cases energy_hand ep_div23_gdi.sp]]
set text [string map [list @PDK_ROOT@ $::env(PDK_ROOT) @NETLIST@ $netlist @NODES@ [join [lmap net $nets {hand_column $net}] { }]] $text]
set folder [file join $scratch hand]
char::spill [file join $folder ep_div23_gdi.sp] $text
char::spill [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
set here [pwd]
cd $folder
set status [catch {exec ngspice -b ep_div23_gdi.sp 2>@1} log]
cd $here
char::spill [file join $folder ep_div23_gdi.log] $log
if {$status || ![file exists [file join $folder ep_div23_gdi.txt]]} {
    harness_result energy_hand_simulated 0 "ngspice failed, see [file join $folder ep_div23_gdi.log]"
    harness_done
}
set wave [deck_wave [file join $folder ep_div23_gdi.txt]]

# window of five output periods, from the first FOUT rise after 100 ns
# The stage divides by 3, so the window holds 15 input periods of 5 ns.
if {![regexp -line {^fout_rise\s*=\s*(\S+)} $log -> first] || ![regexp -line {^fout_fall\s*=\s*(\S+)} $log -> fall]} {
    harness_result energy_hand_measured 0 "ngspice printed no fout_rise or fout_fall"
    harness_done
}
set from $first
set until [expr {$first + 75e-9}]

# C V^2 f: VDD times the capacitance of each net times its upward moves,
# with the CLK pins of the next stage on FOUT
set next [dict get $loads CLK]
set energy 0.0
set shares {}
foreach net $nets {
    if {$net in {VDD VSS}} continue
    set farads [dict get $loads $net]
    if {$net eq "FOUT"} {
        set farads [expr {$farads + $next}]
    }
    set rises [hand_rises [dict get $wave time] [dict get $wave [hand_column $net]] $from $until $vdd]
    set share [expr {$vdd * $farads * $rises}]
    set energy [expr {$energy + $share}]
    lappend shares [list $net $share]
}
set hand [expr {$energy / ($until - $from) * 1e6}]
puts [format "  hand sum %.1f uW over 15 input periods, the bench %.1f uW (VDD %.1f, CLK %.1f)" $hand \
    [dict get $figures gdi_div3_uw] [dict get $figures gdi_div3_vdd_uw] [dict get $figures gdi_div3_clk_uw]]
foreach item [lrange [lsort -real -decreasing -index 1 $shares] 0 7] {
    lassign $item net share
    puts [format "    %-14s %6.1f uW" $net [expr {$share / ($until - $from) * 1e6}]]
}

# The hand sum books a capacitor between two nets that move on the moves
# of both, and leaves out the current that flows from VDD to VSS while a
# stage switches, so it may lie on either side of the bench. It must lie
# within 40 % of it, which a factor of 2 leaves.
set rough 0.40
test energy_hand_power {expr {abs($hand - [dict get $figures gdi_div3_uw]) <= $rough * [dict get $figures gdi_div3_uw]}} 1

# CLK to FOUT delays against ngspice's own measure: the last CLK crossing
# before each FOUT crossing is at 2.55 + 5k ns
foreach edge {rise fall} at [list $first $fall] {
    set clock [expr {2.55e-9 + 5e-9 * floor(($at - 2.55e-9) / 5e-9)}]
    set measured [expr {($at - $clock) * 1e9}]
    set bench [dict get $figures gdi_div3_${edge}_ns]
    puts [format "  CLK to FOUT %s: measure %.4f ns, the bench %.4f ns" $edge $measured $bench]
    test energy_hand_delay_$edge {expr {abs($measured - $bench) <= 0.02 * $measured}} 1
}
test energy_hand_pdp {expr {abs([dict get $figures gdi_div3_pdp_fj] - [dict get $figures gdi_div3_uw] * [dict get $figures gdi_div3_delay_ns]) <= 1e-3 * [dict get $figures gdi_div3_pdp_fj]}} 1

harness_done

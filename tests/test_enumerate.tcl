# enumerator tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root tools enumerate.tcl]

set cases [file join $::harness_root tests cases enumerate]
set tool [file join $::harness_root tools enumerate.tcl]

proc case {name} {
    return [file join $::cases $name.spice]
}

# run the tool as a command
# Stderr goes through a scratch file, because exec would fold it into the
# error message together with its own note on the exit status.
proc run {args} {
    set channel [file tempfile scratch]
    close $channel
    set status [catch {exec tclsh $::tool {*}$args 2> $scratch} out options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
        set out [string trimright [regsub {child process exited abnormally$} $out ""] \n]
    }
    set channel [open $scratch]
    set errors [string trimright [read $channel] \n]
    close $channel
    file delete $scratch
    return [list $status $out $errors]
}

# least breaks from the trail cover of each component
# A connected graph with k odd nets needs max(1, k/2) trails, and every
# trail after the first costs one break.
proc euler {fingers} {
    set parent {}
    set degree {}

    # join the two nets of each finger
    foreach finger $fingers {
        foreach net $finger {
            dict set parent $net $net
            dict set degree $net 0
        }
    }
    foreach finger $fingers {
        lassign $finger a b
        dict incr degree $a
        dict incr degree $b
        dict set parent [root $parent $a] [root $parent $b]
    }

    # count odd nets and trails by component
    set odd {}
    foreach net [dict keys $degree] {
        dict incr odd [root $parent $net] [expr {[dict get $degree $net] % 2}]
    }
    set trails 0
    dict for {top count} $odd {
        incr trails [expr {max(1, $count / 2)}]
    }
    return [expr {max(0, $trails - 1)}]
}

# find the component of a net
proc root {parent net} {
    while {[dict get $parent $net] ne $net} {
        set net [dict get $parent $net]
    }
    return $net
}

puts "counting bands given as pairs"

# one finger has no neighbour: 0 breaks
test enumerate_count_single {enumerate::count {{y vgnd}}} 0

# y-x1, x1-x2, x2-vgnd walks end to end: 0 breaks
test enumerate_count_chain {enumerate::count {{y x1} {x1 x2} {x2 vgnd}}} 0

# a-b and c-d share no net, four odd nets make two trails: 1 break
test enumerate_count_disjoint {enumerate::count {{a b} {c d}}} 1

# x has degree 3 and a, b, c degree 1, four odd nets: 1 break
test enumerate_count_star {enumerate::count {{x a} {x b} {c x}}} 1

# star needs two trails and d-e a third: 2 breaks
test enumerate_count_components {enumerate::count {{x a} {x b} {x c} {d e}}} 2

# a-a sits beside a-b on net a: 0 breaks
test enumerate_count_loop_joined {enumerate::count {{a a} {a b}}} 0

# x-x touches nothing else: 1 break
test enumerate_count_loop_apart {enumerate::count {{x x} {a b}}} 1

test enumerate_count_empty {enumerate::count {}} 0
test_error enumerate_count_not_pair {enumerate::count {{a b c}}} "*not a pair*"

# compare with the trail cover on random bands
expr {srand(7)}
set nets {a b c d e}
set agree 1
for {set round 0} {$round < 60} {incr round} {
    set fingers {}
    set size [expr {1 + int(rand() * 6)}]
    for {set i 0} {$i < $size} {incr i} {
        lappend fingers [list [lindex $nets [expr {int(rand() * 5)}]] \
            [lindex $nets [expr {int(rand() * 5)}]]]
    }
    if {[enumerate::count $fingers] != [euler $fingers]} {
        set agree 0
        puts "  differs on {$fingers}"
    }
}
test enumerate_count_random_euler {set agree} 1

puts "counting netlists"

# inverter: one finger in each band
test enumerate_file_inverter {enumerate::file [case inv]} \
    {{ep_inv n 1 0} {ep_inv p 1 0}}

# n is a series chain, p three fingers on y and vpwr: 0 breaks each
test enumerate_file_chain {enumerate::file [case chain]} \
    {{ep_nand3 n 3 0} {ep_nand3 p 3 0}}
test enumerate_file_shuffled {enumerate::file [case chain_shuffled]} \
    [enumerate::file [case chain]]
test enumerate_file_reversed {enumerate::file [case chain_reversed]} \
    [enumerate::file [case chain]]

# x-x stands apart from the a-b-c chain in every order: 1 break
test enumerate_count_both_orders {
    list [enumerate::count {{a b} {b c} {x x}}] \
        [enumerate::count {{x x} {b c} {a b}}] \
        [enumerate::count {{c b} {x x} {b a}}]
} {1 1 1}

test enumerate_file_disjoint {enumerate::file [case disjoint]} \
    {{ep_pass2 n 2 1} {ep_pass2 p 0 0}}
test enumerate_file_star {enumerate::file [case star]} \
    {{ep_star n 3 1} {ep_star p 0 0}}
test enumerate_file_components {enumerate::file [case components]} \
    {{ep_apart n 4 2} {ep_apart p 0 0}}
test enumerate_file_components_shuffled {
    enumerate::file [case components_shuffled]
} {{ep_apart n 4 2} {ep_apart p 0 0}}

# n is a-a alone; p is x-x beside a-b
test enumerate_file_loop {enumerate::file [case loop]} \
    {{ep_loop n 1 0} {ep_loop p 2 1}}

# continuation lines, inline comments, upper case and m=1
test enumerate_file_syntax {enumerate::file [case syntax]} \
    {{ep_syntax n 1 0} {ep_syntax p 3 0}}

puts "folding to the band height"

set table [source [file join $::harness_root rules slice.tcl]]
set grid [dict get $table grid]
lassign [dict get $table nband] bottom top
set nheight [expr {$top - $bottom}]
lassign [dict get $table pband] bottom top
set pheight [expr {$top - $bottom}]

# 3.2 over a 1.5 band: 2 fingers of 1.6 are too tall, 3 of 1.065 fit
test enumerate_fold_three {lindex [enumerate::fold 3.2 n] 0} 3
test enumerate_fold_file {enumerate::file [case fold]} \
    {{ep_wide n 3 0} {ep_wide p 2 0}}
test enumerate_fold_n_fits {
    lindex [enumerate::fold $nheight n] 0
} 1
test enumerate_fold_n_past {
    lindex [enumerate::fold [expr {$nheight + $grid}] n] 0
} 2
test enumerate_fold_p_fits {
    lindex [enumerate::fold [expr {2 * $pheight}] p] 0
} 2
test enumerate_fold_p_past {
    lindex [enumerate::fold [expr {2 * $pheight + $grid}] p] 0
} 3

puts "finger limit"

# x has degree 5 with a, b, c, d, j: 3 trails; e-f-h and i-i one each;
# 5 trails make 4 breaks
set start [clock milliseconds]
test enumerate_limit_eight {enumerate::file [case eight]} \
    {{ep_eight n 8 4} {ep_eight p 0 0}}
puts "  8 fingers counted in [expr {[clock milliseconds] - $start}] ms"

# 8.0 folds to 4 fingers, five more in a chain make 9
test enumerate_limit_nine {enumerate::file [case big]} \
    {{ep_big n 1 0} {ep_big p 9 refused}}
test_error enumerate_limit_nine_count {
    enumerate::count {{a b} {b c} {c d} {d e} {e f} {f g} {g h} {h i} {i j}}
} "refused: 9 fingers, limit 8"

puts "command line"

test enumerate_main_files {run [case star] [case inv]} [list 0 [join {
    {ep_inv n fingers=1 breaks=0}
    {ep_inv p fingers=1 breaks=0}
    {ep_star n fingers=3 breaks=1}
    {ep_star p fingers=0 breaks=0}
} \n] {}]
test enumerate_main_refused {run [case big]} [list 1 [join {
    {ep_big n fingers=1 breaks=0}
    {ep_big p refused: 9 fingers, limit 8}
} \n] {}]

# a bad file fails the run but the good one is still counted
test enumerate_main_error_kept {run [case nokit] [case inv]} [list 1 [join {
    {ep_inv n fingers=1 breaks=0}
    {ep_inv p fingers=1 breaks=0}
} \n] "[case nokit]:3: unknown model nokit_nfet"]
test enumerate_main_usage {run} {1 {} {usage: tclsh tools/enumerate.tcl FILE...}}

puts "refusing bad netlists"

test_error enumerate_bad_noends {enumerate::file [case noends]} \
    "*noends.spice:2: .subckt ep_open has no .ends"
test_error enumerate_bad_two {enumerate::file [case two]} \
    "*two.spice:5: second .subckt*"
test_error enumerate_bad_none {enumerate::file [case none]} \
    "*none.spice:1: no .subckt"
test_error enumerate_bad_nokit {enumerate::file [case nokit]} \
    "*nokit.spice:3: unknown model nokit_nfet"
test_error enumerate_bad_line {enumerate::file [case garbled]} \
    "*garbled.spice:4: device needs*"
test_error enumerate_bad_multiplier {enumerate::file [case multiplier]} \
    "*multiplier.spice:3:*m=2*"
test_error enumerate_bad_width {enumerate::file [case width]} \
    "*width.spice:3: w=1u0*"
test_error enumerate_bad_missing {enumerate::file [case absent]} \
    "*absent.spice: cannot open"

harness_done

# column placement and channel routing

namespace eval ep {
    # most assignment steps of the track search
    variable route_limit 20000
}

# expand a row of slots into columns
#
# Even columns hold diffusion contacts, odd columns gates. A break leaves
# one gate column empty so that the two diffusions stand apart.
proc ep::row_columns {row fingers} {
    set widths {}
    foreach finger $fingers {
        dict set widths [dict get $finger id] $finger
    }
    set columns {}
    set previous ""
    foreach slot $row {
        if {$slot eq "break"} {
            lappend columns {} {}
            set previous ""
            continue
        }
        lassign $slot id left right
        set finger [dict get $widths $id]
        set w [dict get $finger w]
        if {$previous eq ""} {
            lappend columns [dict create net $left w $w]
        } else {
            # widen the shared contact to the wider finger
            set contact [lindex $columns end]
            dict set contact w [expr {max([dict get $contact w], $w)}]
            lset columns end $contact
        }
        lappend columns [dict create net [dict get $finger g] w $w l [dict get $finger l] id $id]
        lappend columns [dict create net $right w $w]
        set previous $right
    }
    return $columns
}

# place both bands on one column grid
#
# A shift moves a band right by whole contact-gate pairs, which lets two
# bands whose nets would cross in the channel stand side by side.
proc ep::place {nrow prow fingers {nshift 0} {pshift 0}} {
    set ncolumns [concat [lrepeat [expr {2 * $nshift}] {}] [row_columns $nrow $fingers]]
    set pcolumns [concat [lrepeat [expr {2 * $pshift}] {}] [row_columns $prow $fingers]]
    set count [expr {max([llength $ncolumns], [llength $pcolumns], 1)}]
    while {[llength $ncolumns] < $count} {lappend ncolumns {}}
    while {[llength $pcolumns] < $count} {lappend pcolumns {}}

    # centre of each column
    set half [expr {[rule contact] / 2.0}]
    set x [ongrid [expr {[rule diff_edge] + [rule diff_over_contact] + $half}]]
    set xs {}
    set lengths {}
    for {set k 0} {$k < $count} {incr k} {
        if {$k % 2 == 0} {
            set width [rule contact]
        } else {
            set width [rule gate_length_min]
            foreach column [list [lindex $ncolumns $k] [lindex $pcolumns $k]] {
                if {[dict exists $column l]} {
                    set width [expr {max($width, [dict get $column l])}]
                }
            }
        }
        if {$k > 0} {
            set x [ongrid [expr {$x + $previous / 2.0 + [rule contact_gate] + $width / 2.0}]]
        }
        lappend xs $x
        lappend lengths $width
        set previous $width
    }

    # round the width up to the site pitch
    set edge [expr {[lindex $xs end] + $half + [rule diff_over_contact] + [rule diff_edge]}]
    set pitch [rule pitch]
    set width [ongrid [expr {ceil($edge / $pitch - 1e-9) * $pitch}]]
    return [dict create n $ncolumns p $pcolumns x $xs lengths $lengths width $width]
}

# collect what each net needs of the channel
#
# A terminal is {column side}: side bottom rises from the n band, top
# falls from the p band, and through crosses the channel in one strip.
proc ep::terminals {placement ports} {
    set result {}
    set xs [dict get $placement x]
    set count [llength $xs]
    for {set k 0} {$k < $count} {incr k} {
        set bottom [lindex [dict get $placement n] $k]
        set top [lindex [dict get $placement p] $k]
        set bnet [expr {[dict exists $bottom net] ? [dict get $bottom net] : ""}]
        set tnet [expr {[dict exists $top net] ? [dict get $top net] : ""}]
        set gate [expr {$k % 2}]

        if {$bnet ne "" && $bnet eq $tnet} {
            dict lappend result $bnet [list $k through]
            continue
        }

        # supply contacts reach their own rail in li1
        if {$bnet ne "" && !($bnet eq "VSS" && !$gate)} {
            dict lappend result $bnet [list $k bottom]
        }
        if {$tnet ne "" && !($tnet eq "VDD" && !$gate)} {
            dict lappend result $tnet [list $k top]
        }
    }
    return $result
}

# decide which nets need a track and how they reach their rail
proc ep::route_nets {placement ports} {
    set terminals [terminals $placement $ports]
    set nets {}
    foreach net [lsort -dictionary [dict keys $terminals]] {
        set list [dict get $terminals $net]
        set port [expr {$net in $ports && $net ni {VDD VSS}}]
        set rail ""
        if {$net eq "VSS"} {set rail bottom}
        if {$net eq "VDD"} {set rail top}

        # a supply through column already reaches its rail
        set sides [lsort -unique [lmap item $list {lindex $item 1}]]
        if {$rail ne "" && "through" ni $sides} {
            set link [rail_column $placement $net $list]
            if {$link ne ""} {
                lappend list [list $link $rail]
                set rail ""
            } else {
                set rail drop_$rail
            }
        } elseif {$rail ne ""} {
            set rail ""
        }

        # a lone terminal of an inner net needs no track
        if {!$port && $rail eq "" && [llength $list] < 2} continue
        dict set nets $net [dict create terminals [lsort -index 0 -integer $list] port $port rail $rail]
    }
    return $nets
}

# nearest supply contact column that can carry the net up to its track
proc ep::rail_column {placement net list} {
    set band [expr {$net eq "VSS" ? "n" : "p"}]
    set xs [dict get $placement x]
    set centre 0.0
    foreach item $list {set centre [expr {$centre + [lindex $xs [lindex $item 0]]}]}
    set centre [expr {$centre / [llength $list]}]
    set best ""
    set distance 1e9
    set k 0
    foreach column [dict get $placement $band] {
        if {$k % 2 == 0 && [dict exists $column net] && [dict get $column net] eq $net} {
            set gap [expr {abs([lindex $xs $k] - $centre)}]
            if {$gap < $distance - 1e-9} {
                set distance $gap
                set best $k
            }
        }
        incr k
    }
    return $best
}

# assign tracks, landings and rail drops
#
# Tracks are searched first, nets taken by left edge as in a left-edge
# router and each net tried on every track; each full assignment is then
# given landings and drops, nearest the net's middle first, until one
# fits. The search stops after route_limit steps.
proc ep::route {placement ports} {
    variable route_limit
    set nets [route_nets $placement $ports]
    set xs [dict get $placement x]

    # order nets by left edge, then name
    set order {}
    dict for {net info} $nets {
        set left [lindex $xs [lindex [dict get $info terminals] 0 0]]
        lappend order [list $left $net]
    }
    set order [lmap item [lsort -real -index 0 [lsort -dictionary -index 1 $order]] {lindex $item 1}]

    # span of each net's terminal pads
    lassign [rule mcon_pad] padx pady
    foreach net $order {
        set centres [lmap item [dict get $nets $net terminals] {lindex $xs [lindex $item 0]}]
        dict set nets $net centres $centres
        dict set nets $net low [expr {[tcl::mathfunc::min {*}$centres] - $padx / 2.0}]
        dict set nets $net high [expr {[tcl::mathfunc::max {*}$centres] + $padx / 2.0}]
        dict set nets $net landing ""
        dict set nets $net drop ""
    }

    set state [dict create steps 0 deepest -1 failed "" finish ""]
    set result [assign_tracks $order 0 $nets $placement state $route_limit]
    if {$result eq ""} {
        if {[dict get $state steps] >= $route_limit} {
            error "net [dict get $state failed]: no routing found within $route_limit steps"
        }
        if {[dict get $state finish] ne ""} {
            error "net [dict get $state finish] has no room for its landing or rail drop"
        }
        error "net [dict get $state failed] cannot be routed in the [llength [rule tracks]] tracks of the slice"
    }
    return $result
}

# backtrack over track choices
proc ep::assign_tracks {order index nets placement stateVar limit} {
    upvar 1 $stateVar state
    if {$index >= [llength $order]} {
        return [finish $order $nets $placement state]
    }
    set net [lindex $order $index]
    set tracks [rule tracks]
    if {[dict get $nets $net rail] eq "drop_top"} {set tracks [lreverse $tracks]}
    foreach y $tracks {
        dict incr state steps
        if {[dict get $state steps] >= $limit} {
            dict set state failed $net
            return ""
        }
        dict set nets $net y $y
        if {![track_fits $net [lrange $order 0 [expr {$index - 1}]] $nets $placement]} continue
        set result [assign_tracks $order [expr {$index + 1}] $nets $placement state $limit]
        if {$result ne ""} {return $result}
        if {[dict get $state steps] >= $limit} {return ""}
    }
    if {$index > [dict get $state deepest]} {
        dict set state deepest $index
        dict set state failed $net
    }
    return ""
}

# check a net's track against the nets placed before it
proc ep::track_fits {net placed nets placement} {
    set space [rule met1_space]
    set y [dict get $nets $net y]

    # each terminal needs the track within its reach
    foreach item [dict get $nets $net terminals] {
        lassign $item k side
        if {![terminal_reaches $placement $k $side $y]} {return 0}
    }

    # keep metal apart on one track
    foreach other $placed {
        if {abs([dict get $nets $other y] - $y) < 1e-9 && [overlap $nets $net $other $space]} {return 0}
    }

    # keep each column's rising strip under its falling one
    foreach item [dict get $nets $net terminals] {
        lassign $item k side
        if {$side eq "through"} continue
        set opposite [expr {$side eq "bottom" ? "top" : "bottom"}]
        set column [lindex [dict get $placement [expr {$opposite eq "bottom" ? "n" : "p"}]] $k]
        if {![dict exists $column net]} continue
        set occupant [dict get $column net]
        set oy ""
        if {[dict exists $nets $occupant] && [lsearch -exact [dict get $nets $occupant terminals] [list $k $opposite]] >= 0} {
            # a routed occupant counts once it has its track
            if {$occupant ni $placed} continue
            set oy [dict get $nets $occupant y]
        }
        if {$side eq "bottom"} {
            set low [reach $placement $k bottom $y]
            set high [reach $placement $k top $oy]
        } else {
            set low [reach $placement $k bottom $oy]
            set high [reach $placement $k top $y]
        }
        set gap [expr {$k % 2 ? [rule poly_space] : [rule li_space]}]
        if {$high - $low < $gap - 1e-9} {return 0}
    }
    return 1
}

# how far a column's strip reaches into the channel
#
# For the bottom side this is the top of its li1 or poly, for the top
# side the bottom; y is the track of a routed strip, or empty for a stub
# that stays at its band.
proc ep::reach {placement k side y} {
    set half [expr {[rule contact] / 2.0}]
    set over [rule diff_over_contact]
    set liover [rule li_over_contact]
    set gate [expr {$k % 2}]
    if {$side eq "bottom"} {
        set edge [lindex [rule nband] 1]
        if {$gate} {
            set stub [expr {$edge + [rule poly_endcap]}]
            set routed [expr {$y eq "" ? $stub : $y + $half + $liover}]
        } else {
            set stub [expr {$edge - $over + $liover}]
            set routed [expr {$y eq "" ? $stub : $y + $half}]
        }
        return [expr {max($stub, $routed)}]
    }
    set edge [lindex [rule pband] 0]
    if {$gate} {
        set stub [expr {$edge - [rule poly_endcap]}]
        set routed [expr {$y eq "" ? $stub : $y - $half - $liover}]
    } else {
        set stub [expr {$edge + $over - $liover}]
        set routed [expr {$y eq "" ? $stub : $y - $half}]
    }
    return [expr {min($stub, $routed)}]
}

# whether a terminal can meet a track at height y
proc ep::terminal_reaches {placement k side y} {
    set half [expr {[rule contact] / 2.0}]
    set over [rule diff_over_contact]
    lassign [rule nband] nlow nhigh
    lassign [rule pband] plow phigh
    if {$k % 2} {
        # poly contacts stay clear of both bands
        set nclear [expr {[rule pc_diff_space] + $half}]
        set pclear [expr {[rule pc_pdiff_space] + $half}]
        return [expr {$y >= $nhigh + $nclear - 1e-9 && $y <= $plow - $pclear + 1e-9}]
    }
    set bottom [lindex [dict get $placement n] $k]
    set top [lindex [dict get $placement p] $k]
    if {$side in {bottom through}} {
        set lowest [expr {$nhigh - [dict get $bottom w] + $over + $half}]
        if {$y < $lowest - 1e-9} {return 0}
    }
    if {$side in {top through}} {
        set highest [expr {$plow + [dict get $top w] - $over - $half}]
        if {$y > $highest + 1e-9} {return 0}
    }
    return 1
}

# whether two nets' metal comes closer than a space
proc ep::overlap {nets a b space} {
    return [expr {[dict get $nets $a low] < [dict get $nets $b high] + $space - 1e-9 &&
                  [dict get $nets $b low] < [dict get $nets $a high] + $space - 1e-9}]
}

# give each net its landing and drop
proc ep::finish {order nets placement stateVar} {
    upvar 1 $stateVar state
    set width [dict get $placement width]
    set xs [dict get $placement x]
    lassign [rule landing] landx landy
    set half [expr {[rule met1_width] / 2.0}]
    set taken {}
    foreach net $order {
        set info [dict get $nets $net]
        set middle [expr {([dict get $info low] + [dict get $info high]) / 2.0}]

        # landing on a pin column
        if {[dict get $info port]} {
            set placed 0
            foreach x [nearest [pin_columns $width] $middle] {
                # one port a pin column, so each has its own drop
                if {$x in $taken} continue
                set trial $nets
                dict set trial $net landing $x
                dict set trial $net low [expr {min([dict get $info low], $x - $landx / 2.0)}]
                dict set trial $net high [expr {max([dict get $info high], $x + $landx / 2.0)}]
                if {[room $net $order $trial]} {
                    set nets $trial
                    set placed 1
                    lappend taken $x
                    break
                }
            }
            if {!$placed} {
                dict set state finish $net
                return ""
            }
            set info [dict get $nets $net]
        }

        # drop to the rail on a column centre
        if {[string match drop_* [dict get $info rail]]} {
            set placed 0
            foreach x [nearest $xs $middle] {
                set trial $nets
                dict set trial $net drop $x
                dict set trial $net low [expr {min([dict get $info low], $x - $half)}]
                dict set trial $net high [expr {max([dict get $info high], $x + $half)}]
                if {[room $net $order $trial]} {
                    set nets $trial
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                dict set state finish $net
                return ""
            }
        }
    }
    set routes {}
    foreach net $order {
        set info [dict get $nets $net]
        dict unset info centres
        dict set routes $net $info
    }
    return $routes
}

# pin columns of a cell
proc ep::pin_columns {width} {
    set columns {}
    set pitch [rule pitch]
    set count [expr {int(round($width / $pitch))}]
    for {set m 0} {$m < $count} {incr m} {
        lappend columns [ongrid [expr {[rule pin_offset] + $m * $pitch}]]
    }
    return $columns
}

# positions sorted by distance from a point, lower first on a tie
proc ep::nearest {positions middle} {
    set items {}
    foreach x $positions {
        lappend items [list [format %.4f [expr {abs($x - $middle)}]] $x]
    }
    return [lmap item [lsort -real -index 0 [lsort -real -index 1 $items]] {lindex $item 1}]
}

# whether a net's grown metal and drop clear every other net
proc ep::room {net order nets} {
    set space [rule met1_space]
    set half [expr {[rule met1_width] / 2.0}]
    foreach other $order {
        if {$other eq $net} continue
        set same [expr {abs([dict get $nets $other y] - [dict get $nets $net y]) < 1e-9}]
        if {$same && [overlap $nets $net $other $space]} {return 0}
        foreach {a b} [list $net $other $other $net] {
            set drop [dict get $nets $a drop]
            if {$drop eq ""} continue
            set ya [dict get $nets $a y]
            set yb [dict get $nets $b y]
            set below [expr {[dict get $nets $a rail] eq "drop_bottom"}]
            if {$below && $yb > $ya - 1e-9} continue
            if {!$below && $yb < $ya + 1e-9} continue
            if {$drop - $half < [dict get $nets $b high] + $space - 1e-9 &&
                [dict get $nets $b low] < $drop + $half + $space - 1e-9} {
                return 0
            }
        }
    }
    return 1
}

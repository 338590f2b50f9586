# finger ordering by Euler trails

namespace eval ep {
    # most trail sets kept for one band
    variable trail_limit 400
}

# build the diffusion graph of one band
proc ep::band_graph {fingers} {
    set edges {}
    foreach finger $fingers {
        lappend edges [list [dict get $finger id] [dict get $finger s] [dict get $finger d]]
    }
    return [lsort -index 0 -dictionary $edges]
}

# split the graph into connected components
proc ep::components {edges} {
    set parent {}
    foreach edge $edges {
        foreach net [lrange $edge 1 2] {
            if {![dict exists $parent $net]} {dict set parent $net $net}
        }
    }
    foreach edge $edges {
        set a [find parent [lindex $edge 1]]
        set b [find parent [lindex $edge 2]]
        if {$a ne $b} {dict set parent $a $b}
    }
    set groups {}
    foreach net [lsort -dictionary [dict keys $parent]] {
        dict lappend groups [find parent $net] $net
    }
    return [dict values $groups]
}

# root of a net in the union-find forest
proc ep::find {parentVar net} {
    upvar 1 $parentVar parent
    while {[dict get $parent $net] ne $net} {set net [dict get $parent $net]}
    return $net
}

# least break count from the graph's odd nets
proc ep::least_breaks {edges} {
    if {![llength $edges]} {return 0}
    set degree {}
    foreach edge $edges {
        dict incr degree [lindex $edge 1]
        dict incr degree [lindex $edge 2]
    }
    set trails 0
    foreach group [components $edges] {
        set odd 0
        foreach net $group {
            if {[dict get $degree $net] % 2} {incr odd}
        }
        incr trails [expr {max(1, $odd / 2)}]
    }
    return [expr {$trails - 1}]
}

# find finger orders with the fewest breaks
#
# A virtual net joins every odd net, and twice one net of each component
# that has none, so that an Euler circuit from it exists. Each pass
# through the virtual net is a break, and the circuit cut there gives a
# set of trails with the least break count. Circuits are enumerated by
# backtracking up to trail_limit results.
proc ep::orders {fingers} {
    variable trail_limit
    set edges [band_graph $fingers]
    if {![llength $edges]} {return [list {}]}

    # add virtual edges
    set degree {}
    foreach edge $edges {
        dict incr degree [lindex $edge 1]
        dict incr degree [lindex $edge 2]
    }
    set all $edges
    set count 0
    foreach group [components $edges] {
        set odd {}
        foreach net $group {
            if {[dict get $degree $net] % 2} {lappend odd $net}
        }
        if {![llength $odd]} {
            set odd [list [lindex $group 0] [lindex $group 0]]
        }
        foreach net $odd {
            lappend all [list "*[incr count]" "*" $net]
        }
    }

    # index edges by net
    set incident {}
    foreach edge $all {
        lassign $edge id a b
        dict lappend incident $a $id
        if {$b ne $a} {dict lappend incident $b $id}
        dict set ends $id [list $a $b]
    }

    set results {}
    set used {}
    set path {}
    circuit "*" [llength $all] $incident $ends used path results $trail_limit
    set orders {}
    foreach circuit $results {
        lappend orders [cut_circuit $circuit]
    }
    return $orders
}

# backtrack over Euler circuits
proc ep::circuit {net remaining incident ends usedVar pathVar resultsVar limit} {
    upvar 1 $usedVar used $pathVar path $resultsVar results
    if {[llength $results] >= $limit} return
    if {$remaining == 0} {
        if {$net eq "*"} {lappend results $path}
        return
    }
    foreach id [dict get $incident $net] {
        if {[dict exists $used $id]} continue
        lassign [dict get $ends $id] a b
        set next [expr {$a eq $net ? $b : $a}]

        # take the edge and go on from its far end
        dict set used $id 1
        lappend path [list $id $net $next]
        circuit $next [expr {$remaining - 1}] $incident $ends used path results $limit
        set path [lrange $path 0 end-1]
        dict unset used $id
        if {[llength $results] >= $limit} return
    }
}

# cut a circuit at the virtual net into a row of oriented fingers
#
# The result is a list of slots: {finger LEFT RIGHT} for a finger, and
# {break} between trails.
proc ep::cut_circuit {circuit} {
    set row {}
    foreach step $circuit {
        lassign $step id from to
        if {[string index $id 0] eq "*"} {
            if {$to eq "*" && [llength $row] && [lindex $row end] ne "break"} {
                lappend row break
            }
            continue
        }
        lappend row [list $id $from $to]
    }
    if {[lindex $row end] eq "break"} {
        set row [lrange $row 0 end-1]
    }
    return $row
}

# count breaks of a row
proc ep::row_breaks {row} {
    set breaks 0
    foreach slot $row {
        if {$slot eq "break"} {incr breaks}
    }
    return $breaks
}

# a row's signature: nets and sizes of its columns, without finger names
proc ep::row_signature {row fingers} {
    set signature {}
    foreach column [row_columns $row $fingers] {
        set item {}
        foreach key {net w l} {
            if {[dict exists $column $key]} {lappend item [dict get $column $key]}
        }
        lappend signature $item
    }
    return $signature
}

# distinct rows of one band
proc ep::distinct_rows {fingers} {
    set seen {}
    set rows {}
    foreach row [orders $fingers] {
        set signature [row_signature $row $fingers]
        if {[dict exists $seen $signature]} continue
        dict set seen $signature 1
        lappend rows $row
    }
    return $rows
}

# list placements in order of preference
#
# Each pair of least-break rows is tried at every shift of one band
# against the other. A placement whose channel needs one net both under
# and over another cannot be routed without doglegs and is dropped. The
# rest are sorted by width, then by the gate columns where both bands
# carry one signal, then by the order found, so the result is fixed for
# a given netlist.
proc ep::candidates {nfingers pfingers} {
    set fingers [concat $nfingers $pfingers]
    set nrows [distinct_rows $nfingers]
    set prows [distinct_rows $pfingers]
    set found {}
    set index 0
    foreach nrow $nrows {
        set nlength [expr {[llength [row_columns $nrow $fingers]] / 2}]
        foreach prow $prows {
            set plength [expr {[llength [row_columns $prow $fingers]] / 2}]
            set shifts [list {0 0}]
            for {set shift 1} {$shift <= max($nlength, $plength)} {incr shift} {
                lappend shifts [list $shift 0] [list 0 $shift]
            }
            foreach pair $shifts {
                lassign $pair nshift pshift
                set placement [place $nrow $prow $fingers $nshift $pshift]
                if {![acyclic $placement]} continue
                lappend found [list [dict get $placement width] [aligned $placement] $index \
                    [dict create n $nrow p $prow nshift $nshift pshift $pshift placement $placement]]
                incr index
            }
        }
    }
    set found [lsort -integer -index 2 $found]
    set found [lsort -integer -decreasing -index 1 $found]
    set found [lsort -real -index 0 $found]
    return [lmap item $found {
        set choice [lindex $item 3]
        dict set choice aligned [lindex $item 1]
        set choice
    }]
}

# gate columns where both bands carry one signal
proc ep::aligned {placement} {
    set count 0
    foreach bottom [dict get $placement n] top [dict get $placement p] k [dict get $placement x] {
        if {[dict exists $bottom l] && [dict exists $top l] && [dict get $bottom net] eq [dict get $top net]} {
            incr count
        }
    }
    return $count
}

# check that no pair of nets must lie both under and over each other
proc ep::acyclic {placement} {
    set above {}
    foreach bottom [dict get $placement n] top [dict get $placement p] {
        if {![dict exists $bottom net] || ![dict exists $top net]} continue
        set a [dict get $bottom net]
        set b [dict get $top net]
        if {$a eq $b} continue
        # supply contacts leave by their own rail
        if {![dict exists $bottom l] && $a eq "VSS"} continue
        if {![dict exists $top l] && $b eq "VDD"} continue
        dict lappend above $a $b
    }
    set state {}
    foreach net [dict keys $above] {
        if {![visit $net $above state]} {return 0}
    }
    return 1
}

# depth-first search for a cycle
proc ep::visit {net above stateVar} {
    upvar 1 $stateVar state
    if {[dict exists $state $net]} {
        return [expr {[dict get $state $net] eq "done"}]
    }
    dict set state $net open
    if {[dict exists $above $net]} {
        foreach next [dict get $above $net] {
            if {![visit $next $above state]} {return 0}
        }
    }
    dict set state $net done
    return 1
}

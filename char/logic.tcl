# cell functions and arcs

namespace eval char {}

# split a Liberty function into names and operators
proc char::tokens {function} {
    set tokens {}
    set rest [string trim $function]
    if {$rest eq ""} {
        error "empty function"
    }
    while {$rest ne ""} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> name rest]} {
            lappend tokens $name
        } elseif {[regexp {^([!&|^()01])(.*)$} $rest -> operator rest]} {
            lappend tokens $operator
        } else {
            error "cannot read the function '$function' at '$rest'"
        }
        set rest [string trimleft $rest]
    }
    return $tokens
}

# input names that a function reads, in order of first use
proc char::function_inputs {function} {
    set names {}
    foreach token [tokens $function] {
        if {[regexp {^[A-Za-z_]} $token] && $token ni $names} {
            lappend names $token
        }
    }
    return $names
}

# value of a function for a dict of input values
proc char::evaluate {function values} {
    set expression ""
    foreach token [tokens $function] {
        switch -- $token {
            & {append expression " && "}
            | {append expression " || "}
            ^ {append expression " ^ "}
            ! - ( - ) - 0 - 1 {append expression $token}
            default {
                if {![dict exists $values $token]} {
                    error "the function '$function' reads $token, which has no value"
                }
                append expression [expr {[dict get $values $token] ? 1 : 0}]
            }
        }
    }
    if {[catch {expr $expression} value]} {
        error "cannot evaluate the function '$function'"
    }
    return [expr {$value ? 1 : 0}]
}

# every assignment of 0 and 1 to a list of names
proc char::assignments {names} {
    set result [list [dict create]]
    foreach name $names {
        set next {}
        foreach partial $result {
            lappend next [dict merge $partial [list $name 0]] [dict merge $partial [list $name 1]]
        }
        set result $next
    }
    return $result
}

# inputs that are driven on their own, and the complements that follow them
proc char::free_inputs {inputs complements} {
    set free {}
    dict for {follower leader} $complements {
        if {$follower ni $inputs || $leader ni $inputs} {
            error "the complement pair $follower and $leader names a pin that is not an input"
        }
    }
    foreach pin $inputs {
        if {![dict exists $complements $pin]} {
            lappend free $pin
        }
    }
    return $free
}

# add the complements to an assignment of the free inputs
proc char::complete {values complements} {
    dict for {follower leader} $complements {
        dict set values $follower [expr {![dict get $values $leader]}]
    }
    return $values
}

# legal input states of a cell
proc char::states {inputs complements} {
    set result {}
    foreach values [assignments [free_inputs $inputs $complements]] {
        lappend result [complete $values $complements]
    }
    return $result
}

# Liberty condition of a state, its pins in name order
proc char::condition {values} {
    set terms {}
    foreach name [lsort -dictionary [dict keys $values]] {
        lappend terms [expr {[dict get $values $name] ? $name : "!$name"}]
    }
    return [join $terms &]
}

# arcs of one output: related pin, sense and the side states that
# make the output follow the pin, each with the output edge for a
# rising pin
proc char::arcs {function inputs complements} {
    set free [free_inputs $inputs $complements]
    set used [function_inputs $function]
    foreach name $used {
        if {$name ni $inputs} {
            error "the function '$function' reads $name, which is not an input"
        }
    }
    set arcs {}
    foreach pin $free {
        set others [lsearch -all -inline -not -exact $free $pin]
        set sides {}
        set senses {}
        foreach side [assignments $others] {
            set low [complete [dict merge $side [list $pin 0]] $complements]
            set high [complete [dict merge $side [list $pin 1]] $complements]
            set before [evaluate $function $low]
            set after [evaluate $function $high]
            if {$before == $after} continue
            set edge [expr {$after ? "rise" : "fall"}]
            lappend sides [list $side $edge]
            if {$edge ni $senses} {
                lappend senses $edge
            }
        }
        if {![llength $sides]} continue
        switch -- [join [lsort $senses] ,] {
            rise {set sense positive_unate}
            fall {set sense negative_unate}
            default {set sense non_unate}
        }
        lappend arcs [dict create pin $pin sense $sense sides $sides]
    }
    return $arcs
}

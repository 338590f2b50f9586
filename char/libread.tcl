# Liberty reader

namespace eval char {}

# tokens of a Liberty text: names, strings and punctuation, with line numbers
proc char::liberty_tokens {text} {
    set tokens {}
    set index 0
    set line 1
    set length [string length $text]
    while {$index < $length} {
        set rest [string range $text $index [expr {$index + 1}]]
        if {[regexp -start $index {\A[ \t\r]+} $text match]} {
            # spaces
        } elseif {[string index $text $index] eq "\n"} {
            set match "\n"
            incr line
        } elseif {[string index $text $index] eq "\\" && [regexp -start $index {\A\\[ \t\r]*\n} $text match]} {
            incr line
        } elseif {$rest eq "/*"} {
            set end [string first "*/" $text [expr {$index + 2}]]
            if {$end < 0} {
                error "line $line: a comment is not closed"
            }
            set match [string range $text $index [expr {$end + 1}]]
            incr line [regexp -all {\n} $match]
        } elseif {[string index $text $index] eq "\""} {
            set end [string first "\"" $text [expr {$index + 1}]]
            if {$end < 0} {
                error "line $line: a string is not closed"
            }
            set match [string range $text $index $end]
            if {[string first "\n" $match] >= 0 && ![regexp {\\\n} $match]} {
                error "line $line: a string runs over a line end"
            }
            lappend tokens [list string [string map [list "\\\n" ""] [string range $match 1 end-1]] $line]
            incr line [regexp -all {\n} $match]
        } elseif {[regexp -start $index {\A[(){}:;,]} $text match]} {
            lappend tokens [list $match $match $line]
        } elseif {[regexp -start $index {\A[A-Za-z0-9_.+\-!&|^*'\[\]]+} $text match]} {
            lappend tokens [list word $match $line]
        } else {
            error "line $line: cannot read '[string range $text $index [expr {$index + 10}]]'"
        }
        incr index [string length $match]
    }
    return $tokens
}

# read a Liberty text into nested groups:
# {type NAME arguments {...} attributes {name value ...} groups {...}}
proc char::read_liberty {text} {
    set tokens [liberty_tokens $text]
    set position 0
    lassign [liberty_statement $tokens position] kind group
    if {$position != [llength $tokens]} {
        error "line [lindex $tokens $position 2]: text after the library group"
    }
    if {$kind ne "group" || [dict get $group type] ne "library"} {
        error "the text does not start with a library group"
    }
    return $group
}

# the token at a position, or an error at the end of the text
proc char::liberty_token {tokens position} {
    if {$position >= [llength $tokens]} {
        error "the Liberty text ends inside a group"
    }
    return [lindex $tokens $position]
}

# one statement: an attribute or a group
proc char::liberty_statement {tokens positionVar} {
    upvar 1 $positionVar position
    lassign [liberty_token $tokens $position] kind name opened
    if {$kind ne "word"} {
        error "line $opened: expected a name, found '$name'"
    }
    incr position
    lassign [liberty_token $tokens $position] kind text line

    # simple attribute
    if {$kind eq ":"} {
        incr position
        lassign [liberty_token $tokens $position] kind value line
        if {$kind ni {word string}} {
            error "line $line: attribute $name has no value"
        }
        incr position
        lassign [lindex $tokens $position] kind
        if {$kind ne ";"} {
            error "line $line: attribute $name does not end with ';'"
        }
        incr position
        return [list attribute $name $value]
    }
    if {$kind ne "("} {
        error "line $line: expected ':' or '(' after $name"
    }

    # arguments
    incr position
    set arguments {}
    while 1 {
        lassign [liberty_token $tokens $position] kind text line
        incr position
        if {$kind eq ")"} break
        if {$kind eq ","} continue
        if {$kind ni {word string}} {
            error "line $line: unexpected '$text' in the arguments of $name"
        }
        lappend arguments $text
    }
    lassign [liberty_token $tokens $position] kind text line
    if {$kind eq ";"} {
        incr position
        return [list attribute $name $arguments]
    }
    if {$kind ne "\{"} {
        error "line $line: $name (...) is followed by '$text'"
    }

    # group body
    incr position
    set attributes {}
    set groups {}
    while 1 {
        if {$position >= [llength $tokens]} {
            error "line $opened: the group $name ([join $arguments ,]) is not closed"
        }
        lassign [lindex $tokens $position] kind text line
        if {$kind eq "\}"} {
            incr position
            break
        }
        set statement [liberty_statement $tokens position]
        if {[lindex $statement 0] eq "attribute"} {
            lappend attributes [lindex $statement 1] [lindex $statement 2]
        } else {
            lappend groups [lindex $statement 1]
        }
    }
    return [list group [dict create type $name arguments $arguments attributes $attributes groups $groups]]
}

# value of an attribute of a group, or an error
proc char::attribute {group name} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            return $value
        }
    }
    error "[dict get $group type] ([join [dict get $group arguments] ,]) has no $name"
}

# whether a group has an attribute
proc char::has_attribute {group name} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            return 1
        }
    }
    return 0
}

# child groups of one type
proc char::children {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

# the numbers of a table attribute, as a list of rows
proc char::table_values {group name} {
    set rows {}
    foreach text [attribute $group $name] {
        set row {}
        foreach item [split $text ,] {
            set item [string trim $item]
            if {![string is double -strict $item]} {
                error "[dict get $group type]: '$item' in $name is not a number"
            }
            lappend row $item
        }
        lappend rows $row
    }
    return $rows
}

# child group of a type whose first argument is a name
proc char::named {group type name} {
    foreach child [children $group $type] {
        if {[lindex [dict get $child arguments] 0] eq $name} {
            return $child
        }
    }
    error "[dict get $group type] ([join [dict get $group arguments] ,]) has no $type $name"
}

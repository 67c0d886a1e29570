# A group is a dict of type, name, attributes (a list of key and value,
# in order) and groups (its subgroups, in order).  Values keep their
# quotes stripped; a complex attribute's value is the list of its
# arguments.
proc read_liberty {path} {
    if {![file exists $path]} {
        error "no Liberty file $path"
    }
    set text [regsub -all {/\*.*?\*/} [read_text $path] " "]
    set text [string map [list "\\\n" " "] $text]
    set tokens [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
    set position 0
    set library [parse_group $tokens position]
    if {$position < [llength $tokens]} {
        error "$path: text after the library group: [lrange $tokens $position [expr {$position + 5}]]"
    }
    return $library
}

proc unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc parse_arguments {tokens position_name} {
    upvar $position_name position
    if {[lindex $tokens $position] ne "("} {
        error "Liberty: ( expected at [lrange $tokens $position [expr {$position + 3}]]"
    }
    incr position
    set arguments {}
    while {[set token [lindex $tokens $position]] ne ")"} {
        if {$token eq ""} {
            error "Liberty: the file ends inside an argument list"
        }
        if {$token ne ","} {
            lappend arguments [unquote $token]
        }
        incr position
    }
    incr position
    return $arguments
}

proc parse_group {tokens position_name} {
    upvar $position_name position
    set type [lindex $tokens $position]
    incr position
    set arguments [parse_arguments $tokens position]
    if {[lindex $tokens $position] ne "\{"} {
        error "Liberty: group $type has no body"
    }
    incr position
    set group [dict create type $type name [lindex $arguments 0] attributes {} groups {}]
    while {[set token [lindex $tokens $position]] ne "\}"} {
        if {$token eq ""} {
            error "Liberty: group $type [lindex $arguments 0] is not closed"
        }
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            set value [unquote [lindex $tokens [expr {$position + 2}]]]
            if {[lindex $tokens [expr {$position + 3}]] ne ";"} {
                error "Liberty: attribute $token has no ; after it"
            }
            dict lappend group attributes $token $value
            incr position 4
        } elseif {$next eq "("} {
            set start $position
            incr position
            set values [parse_arguments $tokens position]
            if {[lindex $tokens $position] eq "\{"} {
                set position $start
                dict lappend group groups [parse_group $tokens position]
            } else {
                if {[lindex $tokens $position] eq ";"} {
                    incr position
                }
                dict lappend group attributes $token $values
            }
        } else {
            error "Liberty: cannot read $token in group $type [lindex $arguments 0]"
        }
    }
    incr position
    return $group
}

proc attribute {group key {default ""}} {
    foreach {name value} [dict get $group attributes] {
        if {$name eq $key} {
            return $value
        }
    }
    return $default
}

proc subgroups {group type} {
    lmap child [dict get $group groups] {
        if {[dict get $child type] ne $type} continue
        set child
    }
}

# The values of a table as a list of rows, each a list of numbers.
proc table_rows {group} {
    set rows [lmap row [attribute $group values] {split [string map {" " ""} $row] ,}]
    foreach row $rows {
        foreach value $row {
            if {![is_number $value]} {
                error "Liberty: table [dict get $group type] holds $value"
            }
        }
    }
    return $rows
}

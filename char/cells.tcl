package require Tcl 8.6
source [file join [file dirname [info script]] .. benches report.tcl]

proc stop {message} {
    puts stderr $message
    exit 2
}

proc options {arguments defaults} {
    set given $defaults
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        set name [string range $option 1 end]
        if {![dict exists $defaults $name]} {
            stop "unknown option $option"
        }
        dict set given $name $value
    }
    return [list $given $arguments]
}

# The limits file is TOML, of which this reads only the arrays of tables
# with their one-line keys, quotes stripped from strings and a one-line
# array of plain strings read as a list.
proc read_tables {path} {
    if {![file exists $path]} {
        stop "no limits file $path"
    }
    set tables {}
    set current ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> kind]} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current [dict create kind $kind]
        } elseif {$current ne "" && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            if {[regexp {^\[(.*)\]$} $value -> items]} {
                set value [regexp -all -inline {[^",\s]+} $items]
            } else {
                regexp {^"(.*)"$} $value -> value
            }
            dict set current $key $value
        }
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return $tables
}

proc read_descriptions {folder} {
    set cells [dict create]
    foreach path [lsort [glob -nocomplain -directory $folder */cell.tcl]] {
        set name [file tail [file dirname $path]]
        set reader [interp create -safe]
        if {[catch {$reader eval [read_text $path]; $reader eval {set cell}} cell]} {
            interp delete $reader
            stop "$path: $cell"
        }
        interp delete $reader
        foreach key {kind width inputs outputs function ports} {
            if {![dict exists $cell $key]} {
                stop "$path: the description has no $key"
            }
        }
        if {[lsort [dict keys [dict get $cell function]]] ne [lsort [dict get $cell outputs]]} {
            stop "$path: the function does not give every output once"
        }
        dict set cells $name $cell
    }
    if {[dict size $cells] == 0} {
        stop "$folder: no cell is described"
    }
    return $cells
}

proc logic_cells {cells} {
    dict filter $cells script {name cell} {expr {[dict get $cell kind] eq "logic"}}
}

# State bits follow the order of the inputs, the first input leftmost.
proc states {inputs} {
    set count [llength $inputs]
    if {$count == 0} {
        return [list ""]
    }
    set result {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        lappend result [format %0*b $count $index]
    }
    return $result
}

proc state_text {inputs bits} {
    join [lmap input $inputs bit [split $bits ""] {string cat $input : $bit}]
}

proc expected_level {cell output bits} {
    set inputs [dict get $cell inputs]
    set expression [dict get $cell function $output]
    set values [dict create]
    foreach input $inputs bit [split $bits ""] {
        dict set values $input $bit
    }
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|.} $expression] {
        if {[dict exists $values $token]} {
            append text [dict get $values $token]
        } elseif {[string first $token "01!&|^() "] >= 0} {
            append text $token
        } else {
            stop "function $expression: $token is neither an input nor an operator"
        }
    }
    set level [expr $text]
    if {$level ni {0 1}} {
        stop "function $expression gives $level in state $bits"
    }
    return $level
}

proc subcircuit_ports {path} {
    set text [string map [list "\n+" " "] [read_text $path]]
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set ports [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} break
                set word
            }]
            dict set found [string tolower [lindex $words 1]] $ports
        }
    }
    return $found
}

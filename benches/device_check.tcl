package require Tcl 8.6

set tolerance 0.02
set error_pattern {error|could not find|interrupted|aborted|fatal|not available|no such}
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc read_rows {path} {
    set channel [open $path]
    set header {}
    set rows {}
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [lmap field [split $line ,] {string trim $field}]
        if {$header eq ""} {
            set header $fields
            continue
        }
        set row [dict create]
        foreach name $header value $fields {
            if {$name ne ""} {
                dict set row $name $value
            }
        }
        lappend rows $row
    }
    close $channel
    return $rows
}

proc is_number {text} {
    regexp $::number_pattern $text
}

proc dimension {text} {
    if {[is_number $text]} {
        return [format %.4f $text]
    }
    return $text
}

proc figure_key {row} {
    list [dict get $row device] [dimension [dict get $row w_um]] \
        [dimension [dict get $row l_um]] [dict get $row figure] [dict get $row corner]
}

proc decimal_places {text} {
    if {[regexp {\.([0-9]+)$} $text -> digits]} {
        return [string length $digits]
    }
    return 0
}

# A figure passes within the tolerance, or when it rounds to the table's
# printed value, since the table prints some figures with one digit.
proc passes {table measured} {
    if {abs($measured - $table) <= $::tolerance * abs($table)} {
        return 1
    }
    set places [decimal_places $table]
    expr {[format %.*f $places $measured] eq [format %.*f $places $table]}
}

proc log_errors {path} {
    if {![file exists $path]} {
        return [list "no log $path"]
    }
    set channel [open $path]
    set errors {}
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase $::error_pattern $line]} {
            lappend errors [string trim $line]
        }
    }
    close $channel
    return $errors
}

if {$argc != 2} {
    puts stderr "usage: tclsh device_check.tcl TABLE RESULTS"
    exit 2
}
lassign $argv table_path results

set table [read_rows $table_path]
set corners {}
foreach row $table {
    foreach column {device w_um l_um figure corner value} {
        if {![dict exists $row $column]} {
            puts stderr "$table_path: a row has no $column"
            exit 2
        }
    }
    if {![regexp {^[0-9]+(\.[0-9]+)?$} [dict get $row value]]} {
        puts stderr "$table_path: table value [dict get $row value] is not a plain decimal"
        exit 2
    }
    if {[dict get $row corner] ni $corners} {
        lappend corners [dict get $row corner]
    }
}

# read results
set measured [dict create]
set duplicates {}
set errors {}
foreach corner $corners {
    set folder [file join $results $corner]
    foreach message [log_errors [file join $folder ngspice.log]] {
        lappend errors "$corner: $message"
    }
    set path [file join $folder device_iv.csv]
    if {![file exists $path]} {
        lappend errors "$corner: no results $path"
        continue
    }
    foreach row [read_rows $path] {
        if {[catch {figure_key $row} key]} {
            lappend errors "$corner: incomplete row in $path"
            continue
        }
        if {[dict exists $measured $key]} {
            lappend duplicates $key
        }
        if {[dict exists $row value]} {
            dict set measured $key [dict get $row value]
        } else {
            dict set measured $key ""
        }
    }
}

# compare
set line_format "%-14s %-5s %-5s %-12s %-13s %8s %10s  %s"
puts [format $line_format device W L figure corner table measured verdict]
set counts [dict create pass 0 miss 0 missing 0 "not a number" 0 duplicate 0]
foreach row $table {
    set key [figure_key $row]
    set value [dict get $row value]
    if {![dict exists $measured $key]} {
        set shown -
        set verdict missing
    } else {
        set shown [dict get $measured $key]
        if {$key in $duplicates} {
            set verdict duplicate
        } elseif {![is_number $shown]} {
            set verdict "not a number"
        } else {
            set verdict [expr {[passes $value $shown] ? "pass" : "miss"}]
            set shown [format %.4g $shown]
        }
    }
    dict incr counts $verdict
    puts [format $line_format [dict get $row device] [dict get $row w_um] \
        [dict get $row l_um] [dict get $row figure] [dict get $row corner] \
        $value $shown $verdict]
}

foreach message $errors {
    puts "ngspice: $message"
}

set total [llength $table]
set failed [expr {$total - [dict get $counts pass]}]
puts "$total figures, [dict get $counts pass] pass, $failed fail, [llength $errors] ngspice errors"
exit [expr {$failed > 0 || [llength $errors] > 0}]

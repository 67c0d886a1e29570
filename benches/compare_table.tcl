package require Tcl 8.6
source [file join [file dirname [info script]] report.tcl]

set tolerance 0.02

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
    return [list $header $rows]
}

# ngspice lowercases the text of a deck, so keys compare without case.
proc figure_key {row columns} {
    lmap column $columns {
        set text [dict get $row $column]
        expr {[is_number $text] ? [format %.4f $text] : [string tolower $text]}
    }
}

proc decimal_places {text} {
    if {[regexp {\.([0-9]+)$} $text -> digits]} {
        return [string length $digits]
    }
    return 0
}

# A figure passes within the tolerance, or when it rounds to the table's
# printed value, since the table prints some figures with one or two
# digits. The second kind is reported as such, because it may lie past the
# tolerance.
proc judge {table measured} {
    if {abs($measured - $table) <= $::tolerance * abs($table)} {
        return pass
    }
    set places [decimal_places $table]
    if {[format %.*f $places $measured] eq [format %.*f $places $table]} {
        return "pass at the printed digits"
    }
    return miss
}

# A miss listed in the pending file as bench:NAME:KEY, where KEY joins the
# row's key columns with slashes, is reported and does not fail the run.
set pending ""
set name ""
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -pending {set pending $value}
        -name {set name $value}
        default {
            puts stderr "unknown option $option"
            exit 2
        }
    }
}
if {[llength $argv] != 2 || ($pending ne "" && $name eq "")} {
    puts stderr "usage: tclsh compare_table.tcl ?-pending FILE -name BENCH? TABLE RESULTS"
    exit 2
}
lassign $argv table_path results

set listed {}
if {$pending ne ""} {
    set listed [pending_keys $pending $name]
}

lassign [read_rows $table_path] header table
set key_columns [lmap column $header {
    if {$column in {unit value}} continue
    set column
}]
foreach row $table {
    foreach column [concat $key_columns value] {
        if {![dict exists $row $column]} {
            puts stderr "$table_path: a row has no $column"
            exit 2
        }
    }
    if {![regexp {^[0-9]+(\.[0-9]+)?$} [dict get $row value]]} {
        puts stderr "$table_path: table value [dict get $row value] is not a plain decimal"
        exit 2
    }
}

# read every run folder
set measured [dict create]
set duplicates {}
set errors {}
set unreadable {}
foreach folder [lsort [glob -nocomplain -type d -directory $results *]] {
    set run [file tail $folder]
    foreach message [log_errors [file join $folder ngspice.out]] {
        lappend errors "$run: $message"
    }
    foreach path [lsort [glob -nocomplain -directory $folder *.csv]] {
        foreach row [lindex [read_rows $path] 1] {
            if {[catch {figure_key $row $key_columns} key]} {
                lappend unreadable "$run: incomplete row in [file tail $path]"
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
}

# compare
set lines [list [concat $key_columns table measured difference verdict]]
set counts [dict create pass 0 miss 0 missing 0 "not a number" 0 duplicate 0]
set rounded 0
set unlisted 0
set stale 0
foreach row $table {
    set key [figure_key $row $key_columns]
    set pending_key [join [lmap column $key_columns {dict get $row $column}] /]
    set value [dict get $row value]
    set difference -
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
            set verdict [judge $value $shown]
            if {$value != 0} {
                set difference [format %+.2f%% [expr {100.0 * ($shown - $value) / $value}]]
            }
            set shown [format %.4g $shown]
        }
    }
    if {$verdict eq "pass at the printed digits"} {
        dict incr counts pass
        incr rounded
    } else {
        dict incr counts $verdict
    }
    set is_listed [expr {$pending_key in $listed}]
    if {$verdict eq "miss"} {
        if {$is_listed} {
            set verdict "miss, listed in signoff/pending"
        } else {
            incr unlisted
        }
    } elseif {[string match pass* $verdict] && $is_listed} {
        set verdict "$verdict, but listed in signoff/pending"
        incr stale
    }
    lappend lines [concat [lmap column $key_columns {dict get $row $column}] \
        [list $value $shown $difference $verdict]]
}

print_table $lines

foreach message $errors {
    puts "ngspice: $message"
}
foreach message $unreadable {
    puts "results: $message"
}

set total [llength $table]
set misses [dict get $counts miss]
set failed [expr {$total - [dict get $counts pass] - $misses + [llength $unreadable]}]
puts "$total figures, [dict get $counts pass] pass ($rounded at the printed digits), $misses miss ([expr {$misses - $unlisted}] listed), $failed missing or unreadable, [llength $errors] ngspice errors"
if {$failed > 0 || [llength $errors] > 0 || $unlisted > 0 || $stale > 0} {
    exit 1
}

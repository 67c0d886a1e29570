source [file join [file dirname [info script]] .. char cells.tcl]

proc read_rows {path bench} {
    set tables [read_tables $path]

    set corners {}
    foreach table $tables {
        if {[dict get $table kind] eq "corner" && [dict exists $table name]} {
            lappend corners [dict get $table name]
        }
    }
    set rows {}
    foreach table $tables {
        if {[dict get $table kind] ne "spec" || ![dict exists $table figure]} {
            continue
        }
        if {![regexp "^$bench\\.(\\w+)$" [dict get $table figure] -> figure]} {
            continue
        }
        if {![dict exists $table name]} {
            stop "$path: a row of $bench.$figure has no name"
        }
        set bounds [dict filter $table key min max]
        if {[dict size $bounds] == 0} {
            stop "$path: row [dict get $table name] has neither min nor max"
        }
        dict for {side bound} $bounds {
            if {![is_number $bound]} {
                stop "$path: row [dict get $table name] has $side = $bound"
            }
        }
        set row [dict create name [dict get $table name] figure $figure bounds $bounds \
            stretch [expr {[dict exists $table stretch] && [dict get $table stretch] eq "true"}] \
            corners $corners]
        if {[dict exists $table corners]} {
            dict set row corners [dict get $table corners]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        stop "$path: no row bounds a figure of bench $bench"
    }
    return $rows
}

# the figures that a run printed as "name = value", by name
proc read_figures {path names} {
    set found [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\w+) = (\S*)\s*$} $line -> name value] && $name in $names} {
            dict lappend found $name $value
        }
    }
    return $found
}

proc bound_text {bounds} {
    join [lmap {side bound} $bounds {list $side $bound}] ", "
}

proc past {value bounds} {
    expr {([dict exists $bounds min] && $value < [dict get $bounds min])
        || ([dict exists $bounds max] && $value > [dict get $bounds max])}
}

lassign {"" "" "" "" yes} limits bench figures corners judge
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -limits {set limits $value}
        -bench {set bench $value}
        -figures {set figures $value}
        -corners {set corners $value}
        -judge {set judge $value}
        default {stop "unknown option $option"}
    }
}
if {[llength $argv] != 1 || $limits eq "" || $bench eq "" || $figures eq "" || $corners eq "" || $judge ni {yes no}} {
    stop "usage: tclsh spec_report.tcl -limits FILE -bench BENCH -figures NAMES -corners CORNERS ?-judge yes|no? RESULTS"
}
set results [lindex $argv 0]

# Signoff judges the rows of its own benches.  A stand-in for a row that
# signoff cannot judge is judged here.
set rows [expr {$judge eq "yes" ? [read_rows $limits $bench] : {}}]
foreach row $rows {
    if {[dict get $row figure] ni $figures} {
        stop "$limits: row [dict get $row name] bounds $bench.[dict get $row figure], which the report does not read"
    }
}

# read every corner
set messages {}
set measured [dict create]
foreach corner $corners {
    set log [file join $results $corner ngspice.out]
    set errors [log_errors $log]
    foreach message $errors {
        lappend messages "ngspice: $corner: $message"
    }
    if {![file exists $log]} {
        continue
    }
    set printed [read_figures $log $figures]
    foreach figure $figures {
        if {![dict exists $printed $figure]} {
            set value "missing"
        } elseif {[llength [dict get $printed $figure]] > 1} {
            set value "printed [llength [dict get $printed $figure]] times"
        } elseif {![is_number [dict get $printed $figure]]} {
            set value "not a number: [dict get $printed $figure]"
        } else {
            set value [dict get $printed $figure]
        }
        if {![is_number $value]} {
            lappend messages "results: $corner: $figure $value"
        } elseif {[llength $errors] == 0} {
            dict set measured $corner $figure $value
        }
    }
}

# judge every figure at every corner
set lines [list [list corner figure value row bound verdict]]
set counts [dict create judged 0 pass 0 past 0 stretch 0 failed 0]
set failures {}
foreach corner $corners {
    foreach figure $figures {
        set judging [lmap row $rows {
            if {[dict get $row figure] ne $figure || $corner ni [dict get $row corners]} continue
            set row
        }]
        set value -
        if {[dict exists $measured $corner $figure]} {
            set value [format %.4g [dict get $measured $corner $figure]]
        }
        if {[llength $judging] == 0} {
            lappend lines [list $corner $figure $value - - [expr {$value eq "-" ? "failed" : "measured"}]]
            if {$value eq "-"} {
                dict incr counts failed
            }
            continue
        }
        foreach row $judging {
            set name [dict get $row name]
            set bounds [dict get $row bounds]
            dict incr counts judged
            if {$value eq "-"} {
                set verdict failed
                dict incr counts failed
                lappend failures "row $name: $figure not measured at $corner"
            } elseif {![past [dict get $measured $corner $figure] $bounds]} {
                set verdict pass
                dict incr counts pass
            } elseif {[dict get $row stretch]} {
                set verdict "missed, a stretch row"
                dict incr counts stretch
            } else {
                set verdict "past the bound"
                dict incr counts past
                lappend failures "row $name: $figure past its bound at $corner"
            }
            lappend lines [list $corner $figure $value $name [bound_text $bounds] $verdict]
        }
    }
}

# Every corner that a row binds is run, so that no bound goes unjudged.
foreach row $rows {
    foreach corner [dict get $row corners] {
        if {$corner ni $corners} {
            dict incr counts failed
            lappend failures "row [dict get $row name]: $bench.[dict get $row figure] binds $corner, which was not run"
        }
    }
}

print_table $lines
foreach message [concat $messages $failures] {
    puts $message
}
puts "[dict get $counts judged] judged, [dict get $counts pass] pass, [dict get $counts past] past the bound, [dict get $counts stretch] stretch missed, [dict get $counts failed] failed"
if {[llength $messages] > 0 || [dict get $counts past] > 0 || [dict get $counts failed] > 0} {
    exit 1
}

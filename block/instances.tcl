package require Tcl 8.6
package require json

proc stop {message} {
    puts stderr "instances: $message"
    exit 2
}

lassign $argv report limit
if {[llength $argv] != 2 || ![string is integer -strict $limit]} {
    stop "usage: instances.tcl REPORT_JSON LIMIT"
}
if {![file readable $report]} {
    stop "no report $report"
}
set channel [open $report]
set text [read $channel]
close $channel
if {[catch {json::json2dict $text} metrics]} {
    stop "$report: not JSON"
}

set figures {}
foreach {name key} {
    total finish__design__instance__count
    taps finish__design__instance__count__class:tap_cell
} {
    if {![dict exists $metrics $key]} {
        stop "$report: no $key"
    }
    set value [dict get $metrics $key]
    if {![string is integer -strict $value] || $value < 0} {
        stop "$report: $key is $value"
    }
    dict set figures $name $value
}

set total [dict get $figures total]
set taps [dict get $figures taps]
puts "block central: $total instances ($taps taps and fillers, [expr {$total - $taps}] logic), at most $limit"
if {$total > $limit} {
    puts stderr "instances: $total is past the limit of $limit"
    exit 1
}

set status [catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set name $env(CELL)
    set cells [expr {[info exists env(CELLS_FOLDER)] ? $env(CELLS_FOLDER) : "cells"}]
    set folder [file join $root $cells $name]
    foreach {what path} [list \
            "layout program" [file join $folder $name.tcl] \
            schematic [file join $folder $name.cdl] \
            "cell description" [file join $folder cell.tcl]] {
        if {![file readable $path]} {
            error "$name: $what [file join $cells $name [file tail $path]] is missing"
        }
    }

    source [file join $root layout stdcell.tcl]
    if {[catch {namespace eval stdcell::description [list source [file join $folder cell.tcl]]} problem]} {
        error "$name: cell description [file join $cells $name cell.tcl] does not read: $problem"
    }
    if {![info exists stdcell::description::cell] || [catch {dict size $stdcell::description::cell}]} {
        error "$name: cell description [file join $cells $name cell.tcl] sets no dictionary named cell"
    }
    set description $stdcell::description::cell
    foreach key {kind width ports} {
        if {![dict exists $description $key]} {
            error "$name: cell description has no $key"
        }
    }

    stdcell::frame $name [dict get $description width] [dict get $description kind]
    source [file join $folder $name.tcl]
    stdcell::check_pins
    stdcell::order_ports $description

    # a DRC error is reported, not fatal, so that planted faults still build
    select top cell
    drc check
    drc catchup
    set errors [drc listall count total]
    puts "$name: [expr {$errors eq "" ? 0 : $errors}] Magic DRC errors"

    set out $env(OUT)
    file mkdir [file join $out mag] [file join $out gds]
    gds write [file join $out gds $name.gds]
    cd [file join $out mag]
    save $name
} message]
if {$status} {
    if {[info exists name] && ![string match "$name:*" $message]} {
        set message "$name: $message"
    }
    puts stderr "error: $message"
    exit 1
}
quit -noprompt

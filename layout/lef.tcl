set status [catch {
    set name $env(CELL)
    source [file join [file dirname [file normalize [info script]]] lef_pins.tcl]
    set out [file normalize $env(OUT)]
    set path [file join $out views lef $name.lef]
    file mkdir [file dirname $path]
    cd [file join $out mag]
    load $name -silent
    lef write $path

    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel "# Written by make lef, from Magic's lef write with layout/lef_pins.tcl."
    puts -nonewline $channel [split_well_pins $text]
    close $channel
} message]
if {$status} {
    puts stderr "error: $name: $message"
    exit 1
}
quit -noprompt

# Magic writes one PIN for each net, so in the tap, where the wells are tied
# to the rails, the well port takes the rail's metal and the rail port goes
# missing.  Move every non-well layer of a well pin to the supply pin of its
# net, so that each port keeps a pin on its own layer.
proc split_well_pins {text} {
    set supplies {VPB VPWR VNB VGND}
    set wells {nwell pwell}
    set pins [dict create]
    set order {}
    set head {}
    set tail {}
    set state head
    foreach line [split $text \n] {
        switch -regexp -matchvar match -- $line {
            {^\s*PIN\s+(\S+)} {
                set name [lindex $match 1]
                lappend order $name
                dict set pins $name header [list $line]
                dict set pins $name layers {}
                set state header
            }
            {^\s*PORT\s*$} {
                set state port
            }
            {^\s*LAYER\s+(\S+)} {
                if {$state eq "port"} {
                    set layer [lindex $match 1]
                    dict set pins $name layers $layer {}
                } else {
                    lappend tail $line
                }
            }
            {^\s*END\s+(\S+)} {
                if {$state in {header port} && [lindex $match 1] eq $name} {
                    set state body
                } else {
                    if {$state ne "head"} {set state tail}
                    lappend [expr {$state eq "head" ? "head" : "tail"}] $line
                }
            }
            {^\s*END\s*$} {
                if {$state ne "port"} {lappend tail $line}
            }
            default {
                switch -- $state {
                    head {lappend head $line}
                    header {dict with pins $name {lappend header $line}}
                    port {
                        set layers [dict get $pins $name layers]
                        dict lappend layers $layer $line
                        dict set pins $name layers $layers
                    }
                    default {lappend tail $line}
                }
            }
        }
    }

    foreach {well rail} $supplies {
        if {![dict exists $pins $well]} continue
        set layers [dict get $pins $well layers]
        foreach layer [dict keys $layers] {
            if {$layer in $wells} continue
            if {![dict exists $pins $rail]} {
                dict set pins $rail header [list "  PIN $rail" "    DIRECTION INOUT ;" \
                    "    USE [expr {$rail eq "VPWR" ? "POWER" : "GROUND"}] ;"]
                dict set pins $rail layers {}
                set order [linsert $order [expr {[lsearch $order $well] + 1}] $rail]
            }
            set moved [dict get $pins $rail layers]
            foreach rect [dict get $layers $layer] {dict lappend moved $layer $rect}
            dict set pins $rail layers $moved
            dict unset layers $layer
        }
        dict set pins $well layers $layers
    }

    set out $head
    foreach name $order {
        lappend out {*}[dict get $pins $name header]
        lappend out "    PORT"
        dict for {layer rects} [dict get $pins $name layers] {
            lappend out "      LAYER $layer ;" {*}$rects
        }
        lappend out "    END" "  END $name"
    }
    lappend out {*}$tail
    return [join $out \n]
}

set status [catch {
    set name $env(CELL)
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
    puts -nonewline $channel [split_well_pins $text]
    close $channel
} message]
if {$status} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt

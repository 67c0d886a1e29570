# Magic writes one PIN for each net, so in the tap, where the wells are tied
# to the rails, the first well port takes the rail's metal and the rail port
# goes missing.  Each non-well layer of a well pin is moved to the supply pin
# of its net, so that every port keeps a pin on its own layer.
proc split_well_pins {text} {
    set pairs {VPB VPWR VNB VGND}
    set wells {nwell pwell}
    set pins [dict create]
    set order {}
    set head {}
    set tail {}
    set state head
    set number 0

    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        switch -- $state {
            head - tail {
                if {$first eq "PIN"} {
                    if {$state eq "tail"} {
                        error "LEF line $number: PIN [lindex $words 1] after the obstructions"
                    }
                    set pin [lindex $words 1]
                    lappend order $pin
                    dict set pins $pin header [list $line]
                    dict set pins $pin layers {}
                    set state pin
                } else {
                    if {$first eq "OBS" || ($first eq "END" && [llength $order])} {
                        set state tail
                    }
                    lappend $state $line
                }
            }
            pin {
                if {$first eq "PORT"} {
                    set state port
                    set layer ""
                } elseif {$first eq "END"} {
                    if {[lindex $words 1] ne $pin} {
                        error "LEF line $number: PIN $pin closed by '$line'"
                    }
                    set state head
                } elseif {$first eq "PIN"} {
                    error "LEF line $number: PIN $pin is not closed"
                } else {
                    dict with pins $pin {lappend header $line}
                }
            }
            port {
                if {$first eq "LAYER"} {
                    set layer [lindex $words 1]
                } elseif {$first eq "END"} {
                    if {[llength $words] != 1} {
                        error "LEF line $number: PORT of $pin closed by '$line'"
                    }
                    set state pin
                } elseif {$first in {RECT POLYGON}} {
                    if {$layer eq ""} {
                        error "LEF line $number: $first of $pin has no LAYER"
                    }
                    set layers [dict get $pins $pin layers]
                    dict lappend layers $layer $line
                    dict set pins $pin layers $layers
                } elseif {$first ne ""} {
                    error "LEF line $number: '$line' in a PORT of $pin"
                }
            }
        }
    }
    if {$state ni {head tail}} {
        error "LEF ends inside PIN $pin"
    }
    if {![llength $order]} {
        error "LEF has no PIN"
    }

    foreach {well rail} $pairs {
        if {![dict exists $pins $well]} continue
        set layers [dict get $pins $well layers]
        foreach layer [dict keys $layers] {
            if {$layer in $wells} continue
            if {![dict exists $pins $rail]} {
                set use [expr {$rail eq "VPWR" ? "POWER" : "GROUND"}]
                dict set pins $rail header [list "  PIN $rail" "    DIRECTION INOUT ;" "    USE $use ;"]
                dict set pins $rail layers {}
                set order [linsert $order [expr {[lsearch $order $well] + 1}] $rail]
            }
            set moved [dict get $pins $rail layers]
            foreach rect [dict get $layers $layer] {
                dict lappend moved $layer $rect
            }
            dict set pins $rail layers $moved
            dict unset layers $layer
        }
        dict set pins $well layers $layers
    }

    set out $head
    foreach pin $order {
        lappend out {*}[dict get $pins $pin header] "    PORT"
        dict for {layer rects} [dict get $pins $pin layers] {
            lappend out "      LAYER $layer ;" {*}$rects
        }
        lappend out "    END" "  END $pin"
    }
    lappend out {*}$tail
    return [join $out \n]
}

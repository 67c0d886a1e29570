source [file join [file dirname [info script]] .. layout lef_pins.tcl]
set fixtures [file join [file dirname [info script]] fixtures lef]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# layers of each pin, as pin -> list of layers
proc pin_layers {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
            dict set result $pin {}
        } elseif {[regexp {^\s*END\s+(\S+)} $line -> name] && [info exists pin] && $name eq $pin} {
            unset pin
        } elseif {[info exists pin] && [regexp {^\s*LAYER\s+(\S+)} $line -> layer]} {
            dict lappend result $pin $layer
        }
    }
    return $result
}

proc check {name condition {detail ""}} {
    if {[uplevel 1 [list expr $condition]]} {
        puts "PASS $name"
    } else {
        puts "FAIL $name"
        if {$detail ne ""} {puts "  $detail"}
    }
}

# the tap as Magic writes it: VPB holds the rail metal, VPWR is missing
set raw [read_text [file join $fixtures tap_magic.lef]]
set before [pin_layers $raw]
check lef/fixture_has_merged_pin {![dict exists $before VPWR] && "met1" in [dict get $before VPB]} $before

set after [pin_layers [split_well_pins $raw]]
check lef/tap_well_pin_keeps_well {[dict get $after VPB] eq "nwell"} $after
check lef/tap_rail_pin_gets_metal {[lsort [dict get $after VPWR]] eq {li1 met1}} $after
check lef/tap_ground_pins_unchanged {[dict get $after VNB] eq "pwell" && [lsort [dict get $after VGND]] eq {li1 met1}} $after
set split [split_well_pins $raw]
check lef/tap_rect_count_kept {[regexp -all {\mRECT\M} $split] == [regexp -all {\mRECT\M} $raw]}

set raw [read_text [file join $fixtures inv_magic.lef]]
check lef/logic_cell_unchanged {[pin_layers [split_well_pins $raw]] eq [pin_layers $raw]}
check lef/logic_cell_obstructions_kept {[regexp -all {\mRECT\M} [split_well_pins $raw]] == [regexp -all {\mRECT\M} $raw]}

# garbled input fails
foreach {name text} {
    lef/unclosed_pin "MACRO x\n  PIN A\n    PORT\n      LAYER li1 ;\n        RECT 0 0 1 1 ;\n    END\n"
    lef/pin_closed_by_other "MACRO x\n  PIN A\n    PORT\n    END\n  END B\nEND x\n"
    lef/rect_without_layer "MACRO x\n  PIN A\n    PORT\n        RECT 0 0 1 1 ;\n    END\n  END A\nEND x\n"
    lef/no_pin "MACRO x\nEND x\n"
    lef/empty ""
} {
    check $name {[catch {split_well_pins $text}] == 1}
}

source [file join [file dirname [info script]] cells.tcl]
source [file join [file dirname [info script]] liberty.tcl]

set polarity {negative_unate -=> positive_unate +=> non_unate =>}

proc middle_entry {timing edge} {
    set groups [subgroups $timing cell_$edge]
    if {[llength $groups] != 1} {
        error "a timing group of pin [attribute $timing related_pin] has [llength $groups] cell_$edge tables"
    }
    set rows [table_rows [lindex $groups 0]]
    if {[llength $rows] % 2 == 0 || [llength [lindex $rows 0]] % 2 == 0} {
        error "a cell_$edge table of pin [attribute $timing related_pin] has no middle entry"
    }
    set row [lindex $rows [expr {[llength $rows] / 2}]]
    lindex $row [expr {[llength $row] / 2}]
}

proc expression {function} {
    string map {! ~} $function
}

proc module {name cell library} {
    set ports [dict get $cell ports]
    set supplies {VGND VNB VPB VPWR}
    puts ""
    puts "module $name ([join $ports {, }]);"
    foreach port $ports {
        if {$port in [dict get $cell outputs]} {
            puts "    output $port;"
        } else {
            puts "    input $port;"
        }
    }
    if {[dict get $cell kind] ne "logic"} {
        puts "endmodule"
        return
    }

    set cells [lmap group [subgroups $library cell] {
        if {[dict get $group name] ne $name} continue
        set group
    }]
    if {[llength $cells] != 1} {
        error "the Liberty file has [llength $cells] cells $name"
    }
    set liberty_cell [lindex $cells 0]

    puts ""
    foreach output [dict get $cell outputs] {
        puts "    assign $output = [expression [dict get $cell function $output]];"
    }

    puts ""
    puts "    specify"
    foreach output [dict get $cell outputs] {
        set pins [lmap group [subgroups $liberty_cell pin] {
            if {[dict get $group name] ne $output} continue
            set group
        }]
        if {[llength $pins] != 1} {
            error "$name: the Liberty file has [llength $pins] pins $output"
        }
        set timings [subgroups [lindex $pins 0] timing]
        foreach input [dict get $cell inputs] {
            set related [lmap timing $timings {
                if {[attribute $timing related_pin] ne $input} continue
                set timing
            }]
            if {[llength $related] == 0} {
                error "$name: the Liberty file has no arc from $input to $output"
            }
            set conditional [lmap timing $related {
                if {[attribute $timing when] eq ""} continue
                set timing
            }]
            # Where the input has side states, each gets its own path, as
            # the conditional arcs do, and the unconditional arc is left out.
            foreach timing [expr {[llength $conditional] > 0 ? $conditional : $related}] {
                set sense [attribute $timing timing_sense]
                if {![dict exists $::polarity $sense]} {
                    error "$name: arc from $input has timing_sense '$sense'"
                }
                set path "($input [dict get $::polarity $sense] $output) = ([middle_entry $timing rise], [middle_entry $timing fall]);"
                set when [attribute $timing when]
                if {$when ne ""} {
                    set path "if ([expression $when]) $path"
                }
                puts "        $path"
            }
        }
    }
    puts "    endspecify"
    puts "endmodule"
}

lassign [options $argv {cells cells}] given arguments
if {[llength $arguments] != 1} {
    stop "usage: tclsh verilog.tcl ?-cells FOLDER? LIBERTY"
}
set path [lindex $arguments 0]
if {[catch {read_liberty $path} library]} {
    stop $library
}
set cells [read_descriptions [dict get $given cells]]

puts "// Written by make verilog, from char/verilog.tcl on the cell descriptions and $path."
puts "// Each specify delay is the Liberty entry at the middle index of input slew and output load."
puts "`timescale 1ns / 1ps"
dict for {name cell} $cells {
    if {[catch {module $name $cell $library} message]} {
        stop $message
    }
}

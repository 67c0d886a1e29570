source [file join [file dirname [info script]] .. char cells.tcl]

set columns {cell state output temperature voltage level}
set supply_ports {VPWR vpwr VPB vpwr VGND 0 VNB 0}

proc read_limits {path} {
    set tables [read_tables $path]

    set supplies {}
    set bound ""
    foreach table $tables {
        switch -- [dict get $table kind] {
            corner {
                if {[dict exists $table vdd]} {
                    lappend supplies [dict get $table vdd]
                }
            }
            spec {
                if {[dict exists $table figure] && [dict get $table figure] eq "levels.worst_pct"} {
                    if {![dict exists $table max]} {
                        stop "$path: the row of levels.worst_pct has no max"
                    }
                    set bound [dict get $table max]
                }
            }
        }
    }
    set supplies [lsort -unique -real $supplies]
    if {[llength $supplies] != 1} {
        stop "$path: the corners give [llength $supplies] supplies, and the bench needs one"
    }
    if {$bound eq ""} {
        stop "$path: no row bounds levels.worst_pct"
    }
    return [dict create vdd [lindex $supplies 0] bound $bound]
}

# schematic netlist

proc schematic {cells folder} {
    foreach name [dict keys $cells] {
        set path [file join $folder $name $name.cdl]
        if {![file exists $path]} {
            stop "$name: no schematic $path"
        }
        foreach line [split [read_text $path] \n] {
            if {[string match -nocase m* $line]} {
                set line X$line
            }
            puts $line
        }
    }
}

# deck

proc instance {name cell bits netlist_ports} {
    set nodes [dict create]
    foreach {port node} $::supply_ports {
        dict set nodes [string tolower $port] $node
    }
    foreach input [dict get $cell inputs] bit [split $bits ""] {
        dict set nodes [string tolower $input] [expr {$bit ? "high" : "0"}]
    }
    foreach output [dict get $cell outputs] {
        dict set nodes [string tolower $output] [string tolower ${name}_${bits}_$output]
    }
    set described [lsort [string tolower [dict get $cell ports]]]
    if {[lsort [string tolower $netlist_ports]] ne $described || [lsort [dict keys $nodes]] ne $described} {
        stop "$name: the netlist's ports $netlist_ports differ from the description's [dict get $cell ports]"
    }
    set line [list x_${name}_$bits]
    foreach port $netlist_ports {
        lappend line [dict get $nodes [string tolower $port]]
    }
    lappend line $name
    join $line
}

proc deck {cells limits options} {
    set netlist [file normalize [dict get $options netlist]]
    if {![file exists $netlist]} {
        stop "no netlist $netlist"
    }
    set ports [subcircuit_ports $netlist]
    set absent [lmap name [dict keys $cells] {
        if {[dict exists $ports $name]} continue
        set name
    }]
    if {[llength $absent] > 0} {
        stop "$netlist has no subcircuit of [join $absent {, }]"
    }

    set vdd [dict get $limits vdd]
    set section [dict get $options section]

    puts "ovel_lv output levels at section $section"
    puts ""
    puts "* Lower gmin so that only the devices' leakage pulls an output off its rail."
    puts ".option gmin=1e-15"
    puts ".lib [dict get $options models] $section"
    puts ".include $netlist"
    puts ""
    puts "vvpwr vpwr 0 $vdd"
    puts "vhigh high 0 $vdd"
    puts ""

    set echoes {}
    dict for {name cell} $cells {
        foreach bits [states [dict get $cell inputs]] {
            puts [instance $name $cell $bits [dict get $ports $name]]
            foreach output [dict get $cell outputs] {
                set level [expected_level $cell $output $bits]
                lappend echoes "  let voltage = v([string tolower ${name}_${bits}_$output])"
                lappend echoes "  echo \"$name,$bits,[string tolower $output],\$temperature,\$&voltage,$level\" >> levels.csv"
            }
        }
    }

    puts ""
    puts ".control"
    puts "echo \"[join $::columns ,]\" > levels.csv"
    puts "foreach temperature [dict get $options temperatures]"
    puts "  set temp = \$temperature"
    puts "  op"
    puts [join $echoes \n]
    puts "* Drop the results so that a failed op leaves no old values to echo."
    puts "  destroy all"
    puts "end"
    puts ".endc"
    puts ""
    puts ".end"
}

# report

# points of one section
proc read_section {path cells temperatures measured_name} {
    upvar $measured_name measured
    set unreadable {}
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lmap field [split [lindex $lines 0] ,] {string trim $field}] ne $::columns} {
        return [list "[file tail $path] does not begin with the line [join $::columns ,]"]
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        lassign [lmap field [split $line ,] {string trim $field}] cell bits output temperature voltage level
        if {![dict exists $cells $cell]
            || $bits ni [states [dict get $cells $cell inputs]]
            || [set output [lsearch -inline -exact -nocase [dict get $cells $cell outputs] $output]] eq ""
            || ![is_number $temperature]
            || [format %g $temperature] ni $temperatures} {
            lappend unreadable "line $number names no point of the bench: $line"
            continue
        }
        set key [list $cell $bits $output [format %g $temperature]]
        if {[dict exists $measured $key]} {
            lappend unreadable "line $number repeats a point: $line"
            continue
        }
        dict set measured $key [list $voltage $level]
    }
    return $unreadable
}

proc report {cells limits options results} {
    set vdd [dict get $limits vdd]
    set bound [dict get $limits bound]
    set judge [expr {[dict get $options judge] ne ""}]
    set listed [expr {$judge ? [pending_keys [dict get $options judge] levels] : {}}]
    set sections [dict get $options sections]
    set temperatures [lmap temperature [dict get $options temperatures] {format %g $temperature}]

    # read every section
    set messages {}
    set void [dict create]
    set measured [dict create]
    foreach section $sections {
        set folder [file join $results $section]
        foreach message [log_errors [file join $folder ngspice.out]] {
            lappend messages "ngspice: $section: $message"
            dict set void $section "ngspice error"
        }
        set path [file join $folder levels.csv]
        if {![file exists $path]} {
            dict set void $section "no output file"
            continue
        }
        set points [dict create]
        foreach message [read_section $path $cells $temperatures points] {
            lappend messages "results: $section: $message"
            dict set void $section "unreadable results"
        }
        dict set measured $section $points
    }

    # judge every cell, section and temperature
    set lines [list [list cell section temp_c worst_state output level voltage_v pct_of_vdd verdict]]
    set counts [dict create points 0 pass 0 past 0 listed 0 stale 0 failed 0]
    set worst ""
    dict for {name cell} $cells {
        foreach section $sections {
            foreach temperature $temperatures {
                dict incr counts points
                set point [list $name $section $temperature]
                set failure ""
                set row_worst ""
                if {[dict exists $void $section]} {
                    set failure [dict get $void $section]
                }
                foreach bits [states [dict get $cell inputs]] {
                    if {$failure ne ""} break
                    set state [state_text [dict get $cell inputs] $bits]
                    foreach output [dict get $cell outputs] {
                        set key [list $name $bits $output $temperature]
                        if {![dict exists $measured $section $key]} {
                            set failure "missing state $state"
                            break
                        }
                        lassign [dict get $measured $section $key] voltage level
                        if {$voltage eq ""} {
                            set failure "missing value in state $state"
                            break
                        }
                        if {![is_number $voltage]} {
                            set failure "not a number in state $state: $voltage"
                            break
                        }
                        set expected [expected_level $cell $output $bits]
                        if {$level ne $expected} {
                            set failure "level $level in state $state, where the function gives $expected"
                            break
                        }
                        set distance [expr {100.0 * abs($voltage - $level * $vdd) / $vdd}]
                        if {$row_worst eq "" || $distance > [lindex $row_worst 0]} {
                            set row_worst [list $distance $state $output $level $voltage]
                        }
                    }
                }

                set is_listed [expr {[join $point /] in $listed}]
                if {$failure ne ""} {
                    dict incr counts failed
                    lappend lines [concat $point [list - - - - -] [list $failure]]
                    continue
                }
                lassign $row_worst distance state output level voltage
                if {!$judge} {
                    set verdict measured
                } elseif {$distance > $bound} {
                    dict incr counts past
                    if {$is_listed} {
                        dict incr counts listed
                        set verdict "past the bound, listed in signoff/pending"
                    } else {
                        set verdict "past the bound"
                    }
                } elseif {$is_listed} {
                    dict incr counts stale
                    set verdict "pass, but listed in signoff/pending"
                } else {
                    dict incr counts pass
                    set verdict pass
                }
                lappend lines [concat $point [list $state $output $level [format %.6g $voltage] [format %.3f $distance] $verdict]]
                if {$worst eq "" || $distance > [lindex $worst 0]} {
                    set worst [list $distance $name $section $temperature $state $output]
                }
            }
        }
    }

    # table
    print_table $lines
    foreach message $messages {
        puts $message
    }

    # totals and worst
    set failed [dict get $counts failed]
    if {$judge} {
        puts "[dict get $counts points] points, [dict get $counts pass] pass, [dict get $counts past] past the bound ([dict get $counts listed] listed), [dict get $counts stale] stale, $failed failed"
    } else {
        puts "[dict get $counts points] points, $failed failed"
    }

    # A worst taken over part of the points would pass for the whole, so
    # none is printed while any point has failed.
    if {$failed > 0} {
        puts "worst_pct not given, since $failed of [dict get $counts points] points failed"
        exit 1
    }
    lassign $worst distance name section temperature state output
    puts "worst: $name at $section $temperature C, state $state, output $output"
    puts "worst_pct = [format %.3f $distance]"
    if {$judge && ([dict get $counts past] > [dict get $counts listed] || [dict get $counts stale] > 0)} {
        exit 1
    }
}

set argv [lassign $argv command]
if {$command ni {schematic deck report}} {
    stop "usage: tclsh levels.tcl schematic|deck|report ?options? ?RESULTS?"
}
lassign [options $argv {
    cells cells limits signoff/ovel_lv.limits.toml netlist "" models "" section ""
    sections "" temperatures "" judge ""
}] given arguments
set cells [logic_cells [read_descriptions [dict get $given cells]]]
if {[dict size $cells] == 0} {
    stop "[dict get $given cells]: no logic cell is described"
}

switch -- $command {
    schematic {
        schematic $cells [dict get $given cells]
    }
    deck {
        foreach name {netlist models section temperatures} {
            if {[dict get $given $name] eq ""} {
                stop "deck needs -$name"
            }
        }
        deck $cells [read_limits [dict get $given limits]] $given
    }
    report {
        if {[llength $arguments] != 1 || [dict get $given sections] eq "" || [dict get $given temperatures] eq ""} {
            stop "report needs -sections, -temperatures and one results folder"
        }
        report $cells [read_limits [dict get $given limits]] $given [lindex $arguments 0]
    }
}

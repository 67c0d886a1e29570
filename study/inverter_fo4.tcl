source [file join [file dirname [info script]] .. char char.tcl]

set fo4_figures {fall_delay_ns rise_delay_ns delay_ns energy_fj input_capacitance_ff
    output_low_v output_high_v chain_low_v chain_high_v}

# The chain's timing, in time steps: the input rises after a short wait, and
# each edge then has a window long enough for the whole chain to settle at
# the slowest cell.  The last tenth of a window gives the stage's leakage.
set wait_steps 20
set window_steps 2000
set quiet_steps 200
set stages 5
set measured_stage 3
set side_loads 3

proc seconds {value} {
    format %.6g $value
}

# An instance of NAME with its ports on the nodes that NODES gives, the
# supplies on the rails unless NODES names them.
proc instance_line {instance name ports nodes} {
    foreach {port node} {VPWR vpwr VPB vpwr VGND 0 VNB 0} {
        if {![dict exists $nodes $port]} {
            dict set nodes $port $node
        }
    }
    set line [list $instance]
    foreach port $ports {
        set key [lsearch -inline -exact -nocase [dict keys $nodes] $port]
        if {$key eq ""} {
            stop "$name: port $port of the netlist has no node in the FO4 chain"
        }
        lappend line [dict get $nodes $key]
    }
    lappend line $name
    join $line
}

proc netlist_of {folder name} {
    set path [file normalize [file join $folder $name.spice]]
    if {![file exists $path]} {
        stop "$name: no extracted netlist $path"
    }
    set ports [subcircuit_ports $path]
    if {![dict exists $ports [string tolower $name]]} {
        stop "$name: $path has no subcircuit $name"
    }
    list $path [dict get $ports [string tolower $name]]
}

# Every cell has its own chain of five stages in one transient run.  Each
# stage drives its successor and three side loads, all copies of the cell.
# The measured stage takes VPWR through a source of its own, and its
# successor takes A through another, which give the stage's supply charge
# and the input charge of one load.
proc fo4_deck {cells corner models extracted step} {
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set start [seconds [expr {$::wait_steps * $step}]]
    set middle [seconds [expr {$start + $::window_steps * $step}]]
    set stop [seconds [expr {$middle + $::window_steps * $step}]]
    set quiet_low [seconds [expr {$middle - $::quiet_steps * $step}]]
    set quiet_end [seconds [expr {$stop - $::quiet_steps * $step}]]

    puts "ovel_lv study inverters, FO4 stage at [dict get $corner name]"
    puts ""
    puts ".lib $models [dict get $corner process]"
    puts ".temp [dict get $corner temp]"
    puts ".option $::spice_options"
    set netlists [dict create]
    dict for {name cell} $cells {
        dict set netlists $name [netlist_of $extracted $name]
        puts ".include [lindex [dict get $netlists $name] 0]"
    }
    puts ""
    puts "vvpwr vpwr 0 $vdd"
    puts "vin in 0 pulse(0 $vdd $start $step $step [seconds [expr {$middle - $start - $step}]] [seconds [expr {2 * $stop}]])"

    set number 0
    dict for {name cell} $cells {
        incr number
        set ports [lindex [dict get $netlists $name] 1]
        set chain c$number
        puts ""
        puts "* $name"
        puts "v${chain}_stage vpwr ${chain}_stage 0"
        puts "v${chain}_sense ${chain}_n$::measured_stage ${chain}_sense 0"
        for {set stage 1} {$stage <= $::stages} {incr stage} {
            set input [expr {$stage == 1 ? "in" : "${chain}_n[expr {$stage - 1}]"}]
            if {$stage == $::measured_stage + 1} {
                set input ${chain}_sense
            }
            set nodes [dict create A $input Y ${chain}_n$stage]
            if {$stage == $::measured_stage} {
                dict set nodes VPWR ${chain}_stage
            }
            puts [instance_line x${chain}_$stage $name $ports $nodes]
            for {set side 1} {$side <= $::side_loads} {incr side} {
                puts [instance_line x${chain}_${stage}_$side $name $ports \
                    [dict create A ${chain}_n$stage Y ${chain}_n${stage}_$side]]
            }
        }
    }

    puts ""
    puts ".control"
    puts "set numdgt = 10"
    puts "tran $step $stop"
    puts "echo \"cell,figure,value\" > inverter_fo4.csv"
    set number 0
    dict for {name cell} $cells {
        incr number
        set chain c$number
        set in v(${chain}_n[expr {$::measured_stage - 1}])
        set out v(${chain}_n$::measured_stage)
        set end v(${chain}_n$::stages)
        set stage i(v${chain}_stage)
        set sense i(v${chain}_sense)
        puts ""
        puts "* $name"
        puts "echo \"measuring $name\""
        puts "meas tran fall_$number trig $in val=$half rise=1 targ $out val=$half fall=1"
        puts "meas tran rise_$number trig $in val=$half fall=1 targ $out val=$half rise=1"
        puts "meas tran fall_at_$number when $out=$half fall=1"
        puts "meas tran rise_at_$number when $out=$half rise=1"
        puts "meas tran supply_fall_$number integ $stage from=$start to=$middle"
        puts "meas tran supply_rise_$number integ $stage from=$middle to=$stop"
        puts "meas tran leakage_high_$number avg $stage from=0 to=$start"
        puts "meas tran leakage_low_$number avg $stage from=$quiet_low to=$middle"
        puts "meas tran leakage_end_$number avg $stage from=$quiet_end to=$stop"
        puts "meas tran input_fall_$number integ $sense from=$start to=$middle"
        puts "meas tran input_rise_$number integ $sense from=$middle to=$stop"
        puts "meas tran output_low_$number find $out at=$middle"
        puts "meas tran output_high_$number find $out at=$stop"
        puts "meas tran chain_low_$number find $end at=$middle"
        puts "meas tran chain_high_$number find $end at=$stop"
        puts "let leakage_$number = leakage_high_$number * (fall_at_$number - $start) + leakage_low_$number * ($middle - fall_at_$number)"
        puts "let leakage_$number = leakage_$number + leakage_low_$number * (rise_at_$number - $middle) + leakage_end_$number * ($stop - rise_at_$number)"
        puts "let energy_$number = $vdd * (supply_fall_$number + supply_rise_$number - leakage_$number) * 1e15"
        puts "let input_$number = (input_rise_$number - input_fall_$number) / 2 / $vdd * 1e15"
        puts "let fall_ns_$number = fall_$number * 1e9"
        puts "let rise_ns_$number = rise_$number * 1e9"
        puts "let delay_ns_$number = (fall_ns_$number + rise_ns_$number) / 2"
        foreach figure $::fo4_figures vector {fall_ns rise_ns delay_ns energy input output_low output_high chain_low chain_high} {
            puts "echo \"$name,$figure,\$&${vector}_$number\" >> inverter_fo4.csv"
        }
    }
    puts ".endc"
    puts ""
    puts ".end"
}

# results

# Error lines of the log go to the cell whose measures follow the line
# "measuring CELL", and those before the first such line to every cell.
proc log_by_cell {path names} {
    set found [dict create]
    foreach name $names {
        dict set found $name {}
    }
    if {![file exists $path]} {
        foreach name $names {
            dict lappend found $name "no log [file tail $path]"
        }
        return $found
    }
    set current $names
    foreach line [split [read_text $path] \n] {
        if {[regexp {^measuring (\S+)$} [string trim $line] -> name]} {
            set current [list $name]
            continue
        }
        if {[regexp -nocase $::error_pattern $line]} {
            foreach name $current {
                if {[dict exists $found $name]} {
                    dict lappend found $name [string trim $line]
                }
            }
        }
    }
    return $found
}

# The figures of every cell at one corner, each once and a number, with the
# chain settled at the end of both windows.
proc read_fo4 {cells corner folder} {
    set name_of_corner [dict get $corner name]
    set vdd [dict get $corner vdd]
    set names [dict keys $cells]
    dict for {name errors} [log_by_cell [file join $folder ngspice.out] $names] {
        if {[llength $errors] > 0} {
            stop "$name at $name_of_corner: ngspice: [lindex $errors 0]"
        }
    }
    set path [file join $folder inverter_fo4.csv]
    if {![file exists $path]} {
        stop "[join $names {, }] at $name_of_corner: no results file [file tail $path]"
    }
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne "cell,figure,value"} {
        stop "$path does not begin with the line cell,figure,value"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [lmap field [split $line ,] {string trim $field}]
        lassign $fields name figure value
        if {[llength $fields] != 3 || $name ni $names || $figure ni $::fo4_figures} {
            stop "$path: a line that names no figure of the bench: $line"
        }
        if {[dict exists $values $name $figure]} {
            stop "$name at $name_of_corner: $figure is given twice"
        }
        dict set values $name $figure $value
    }
    foreach name $names {
        foreach figure $::fo4_figures {
            if {![dict exists $values $name $figure] || [dict get $values $name $figure] eq ""} {
                stop "$name at $name_of_corner: no $figure"
            }
            set value [dict get $values $name $figure]
            if {![is_number $value]} {
                stop "$name at $name_of_corner: $figure is $value"
            }
        }
        foreach figure {output_low_v chain_low_v output_high_v chain_high_v} target [list 0 0 $vdd $vdd] {
            set level [dict get $values $name $figure]
            if {abs($level - $target) > 0.02 * $vdd} {
                stop "$name at $name_of_corner: the chain does not settle within its window ($figure is $level)"
            }
        }
        foreach figure {fall_delay_ns rise_delay_ns energy_fj input_capacitance_ff} {
            if {[dict get $values $name $figure] <= 0} {
                stop "$name at $name_of_corner: $figure is [dict get $values $name $figure]"
            }
        }
    }
    return $values
}

# command line

proc fo4_main {arguments} {
    set arguments [lassign $arguments command]
    lassign [options $arguments {
        cells study/cells limits signoff/ovel_lv.limits.toml corner "" extracted "" step ""
    }] given arguments
    set cells [logic_cells [read_descriptions [dict get $given cells]]]
    need $given {corner}
    switch -- $command {
        deck {
            need $given {extracted step}
            if {![is_number [dict get $given step]] || [dict get $given step] <= 0} {
                stop "-step takes a time step in seconds, not [dict get $given step]"
            }
            lassign [corner_models $given] corner models
            fo4_deck $cells $corner $models [dict get $given extracted] [dict get $given step]
        }
        figures {
            if {[llength $arguments] != 1} {
                stop "figures needs the corner's results folder"
            }
            set corner [corner_of [dict get $given limits] [dict get $given corner]]
            dict for {name values} [read_fo4 $cells $corner [lindex $arguments 0]] {
                dict for {figure value} $values {
                    puts "$name $figure $value"
                }
            }
        }
        default {
            stop "usage: tclsh inverter_fo4.tcl deck|figures ?options? ?FOLDER?"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fo4_main $argv
}

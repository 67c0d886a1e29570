source [file join [file dirname [info script]] .. char cells.tcl]

set columns {cell state node temperature voltage level}
set offset_columns {cell state node device sigmas temperature voltage level}
set supply_ports {VPWR vpwr VPB vpwr VGND 0 VNB 0}
set supply_levels {vpwr 1 vpb 1 vgnd 0 vnb 0}
set polarities {sky130_fd_pr__nfet_01v8_lvt n sky130_fd_pr__pfet_01v8_lvt p}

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

# configuration

# The logic cells of the configuration's library, each of which the bench's
# cell list must name.  The library's cells are one line in [library], and
# the bench's a one-line array in its [[bench]] table.
proc configured_cells {path cells} {
    if {![file exists $path]} {
        stop "no configuration $path"
    }
    set library ""
    set table ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*\[([^\]]+)\]\s*$} $line -> table]} continue
        if {$table eq "library" && [regexp {^\s*cells\s*=\s*(.*)$} $line -> value]} {
            if {![regexp {^\[(.*)\]\s*$} $value -> items]} {
                stop "$path: the library's cells are not a one-line array: $value"
            }
            set library [regexp -all -inline {[^",\s]+} $items]
        }
    }
    if {[llength $library] == 0} {
        stop "$path: no cells in \[library\]"
    }
    set bench ""
    foreach entry [read_tables $path] {
        if {[dict get $entry kind] eq "bench" && [dict exists $entry name] && [dict get $entry name] eq "levels"} {
            if {![dict exists $entry cell]} {
                stop "$path: bench levels has no cell list"
            }
            set bench [dict get $entry cell]
        }
    }
    if {$bench eq ""} {
        stop "$path: no bench named levels"
    }
    set missing {}
    foreach name $library {
        if {[dict exists $cells $name] && $name ni $bench} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        stop "$path: bench levels leaves out the logic cells [join $missing {, }]"
    }
    foreach name $bench {
        if {![dict exists $cells $name]} {
            stop "$path: bench levels names $name, which is no logic cell"
        }
    }
    return $bench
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

# devices of the netlist

# the statements of each subcircuit named in NAMES, each with its
# continuation lines
proc read_subcircuits {path names} {
    set wanted [lmap name $names {string tolower $name}]
    set statements {}
    foreach line [split [read_text $path] \n] {
        if {[string match +* $line] && [llength $statements] > 0} {
            lset statements end "[lindex $statements end]\n$line"
        } else {
            lappend statements $line
        }
    }

    set subcircuits [dict create]
    set current ""
    foreach statement $statements {
        set first [string tolower [lindex [regexp -inline {\S+} $statement] 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                stop "$path: a subcircuit begins inside $current"
            }
            set current [string tolower [lindex [regexp -all -inline {\S+} $statement] 1]]
            if {$current in $wanted} {
                dict set subcircuits $current [list $statement]
            }
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {[dict exists $subcircuits $current]} {
            dict lappend subcircuits $current $statement
        }
    }
    foreach name $wanted {
        if {![dict exists $subcircuits $name]} {
            stop "$path has no subcircuit of $name"
        }
    }
    return $subcircuits
}

proc statement_words {statement} {
    regsub -all {\s*=\s*} [string map [list \n+ " "] $statement] = text
    regexp -all -inline {\S+} $text
}

# each transistor of a subcircuit as its name, gate, model, polarity,
# sizes in um and the index of its statement
proc devices {name statements} {
    set devices {}
    set index -1
    foreach statement $statements {
        incr index
        if {![string match -nocase {[xm]*} $statement]} continue
        set words [statement_words $statement]
        set positional [lmap word $words {
            if {[string first = $word] >= 0} break
            set word
        }]
        set device [lindex $words 0]
        set model [string tolower [lindex $positional end]]
        if {![dict exists $::polarities $model]} {
            stop "$name: device $device is a $model, a model that the levels bench does not know"
        }
        if {[llength $positional] != 6} {
            stop "$name: device $device has not four nodes and a model: $statement"
        }

        set parameters [dict create]
        foreach word [lrange $words [llength $positional] end] {
            if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
                stop "$name: device $device has $word among its parameters"
            }
            dict set parameters [string tolower $key] $value
        }
        if {[dict exists $parameters m] && [dict exists $parameters mult]} {
            stop "$name: device $device has both m and mult"
        }
        if {[dict exists $parameters mult]} {
            dict set parameters m [dict get $parameters mult]
        }
        if {![dict exists $parameters m]} {
            dict set parameters m 1
        }
        foreach key {w l m} {
            if {![dict exists $parameters $key]} {
                stop "$name: device $device has no [string toupper $key]"
            }
            set value [dict get $parameters $key]
            if {![is_number $value] || $value <= 0} {
                stop "$name: device $device has [string toupper $key] = $value, which is not a size"
            }
        }

        lappend devices [dict create name $device drain [lindex $positional 1] gate [lindex $positional 2] \
            source [lindex $positional 3] model $model polarity [dict get $::polarities $model] w [dict get $parameters w] l [dict get $parameters l] \
            m [dict get $parameters m] index $index]
    }
    return $devices
}

# the transistors of every cell, read from the netlist, with the nodes that
# the bench judges and the devices that are off in each state
proc cell_devices {cells netlist} {
    set subcircuits [read_subcircuits $netlist [dict keys $cells]]
    set found [dict create]
    dict for {name cell} $cells {
        set statements [dict get $subcircuits [string tolower $name]]
        set devices [devices $name $statements]
        set inner [inner_nodes $cell $devices]
        set levels [dict create]
        set off [dict create]
        foreach bits [states [dict get $cell inputs]] {
            set known [node_levels $name $cell $devices $bits]
            dict set levels $bits [dict filter $known script {node level} {
                expr {[lsearch -exact -nocase $inner $node] >= 0}
            }]
            dict set off $bits [lmap device $devices {
                set turns_off [expr {[dict get $device polarity] eq "p" ? 1 : 0}]
                if {[dict get $known [string tolower [dict get $device gate]]] != $turns_off} continue
                set device
            }]
        }
        dict set found $name [dict create statements $statements devices $devices \
            nodes [concat [dict get $cell outputs] $inner] levels $levels off $off]
    }
    return $found
}

# Nodes inside a cell that drive a gate, such as the first stage of a
# buffer, are judged beside the outputs.
proc inner_nodes {cell devices} {
    set ports [lmap port [dict get $cell ports] {string tolower $port}]
    set inner {}
    foreach device $devices {
        set gate [dict get $device gate]
        if {[string tolower $gate] in $ports} continue
        if {[lsearch -exact -nocase $inner $gate] >= 0} continue
        lappend inner $gate
    }
    return $inner
}

# The level of every gate node in state BITS, found by following the
# channels that conduct from the supplies and the inputs until no gate
# changes.
proc node_levels {name cell devices bits} {
    set known $::supply_levels
    foreach input [dict get $cell inputs] bit [split $bits ""] {
        dict set known [string tolower $input] $bit
    }
    set sources [dict keys $known]
    set gates [lsort -unique [lmap device $devices {string tolower [dict get $device gate]}]]

    while 1 {
        set reached [dict create]
        foreach source $sources {
            set level [dict get $known $source]
            set seen [dict create $source 1]
            set queue [list $source]
            while {[llength $queue] > 0} {
                set queue [lassign $queue node]
                foreach device $devices {
                    set gate [string tolower [dict get $device gate]]
                    set conducts [expr {[dict get $device polarity] eq "n" ? 1 : 0}]
                    if {![dict exists $known $gate] || [dict get $known $gate] != $conducts} continue
                    set ends [lmap end {drain source} {string tolower [dict get $device $end]}]
                    set at [lsearch -exact $ends $node]
                    if {$at < 0} continue
                    set other [lindex $ends [expr {1 - $at}]]
                    if {$other in $sources || [dict exists $seen $other]} continue
                    dict set seen $other 1
                    dict lappend reached $other $level
                    lappend queue $other
                }
            }
        }

        set changed 0
        foreach gate $gates {
            if {[dict exists $known $gate] || ![dict exists $reached $gate]} continue
            set levels [lsort -unique [dict get $reached $gate]]
            if {[llength $levels] > 1} {
                stop "$name: node $gate is driven to both rails in state [state_text [dict get $cell inputs] $bits]"
            }
            dict set known $gate [lindex $levels 0]
            set changed 1
        }
        if {!$changed} break
    }

    foreach gate $gates {
        if {![dict exists $known $gate]} {
            stop "$name: node $gate has no driven level in state [state_text [dict get $cell inputs] $bits]"
        }
    }
    return $known
}

# the level that NODE, an output or an inner node, should hold in state BITS
proc node_level {cell found node bits} {
    if {[lsearch -exact [dict get $cell outputs] $node] >= 0} {
        return [expected_level $cell $node $bits]
    }
    dict get [dict get $found levels $bits] [string tolower $node]
}

# the kit's threshold mismatch of each model, in V um
proc read_mismatch {path} {
    if {![file exists $path]} {
        stop "no kit file $path"
    }
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*\+?\s*sw_mm_vth0_(\w+)\s*=\s*([^\s;]+)} $line -> model value]} {
            dict set figures [string tolower $model] $value
        }
    }
    return $figures
}

# gate offset in V that moves DEVICE SIGMAS standard deviations toward leakage
proc gate_offset {device sigmas figures path} {
    set model [dict get $device model]
    if {![dict exists $figures $model]} {
        stop "$path has no sw_mm_vth0_$model, the mismatch of device [dict get $device name]"
    }
    set mismatch [dict get $figures $model]
    if {![is_number $mismatch]} {
        stop "$path gives sw_mm_vth0_$model as $mismatch, not a number"
    }
    set sigma [expr {$mismatch / sqrt([dict get $device w] * [dict get $device l] * [dict get $device m])}]
    expr {([dict get $device polarity] eq "n" ? 1 : -1) * $sigmas * $sigma}
}

proc variant_name {name device} {
    string tolower ${name}__offset_$device
}

# the cell's subcircuit with DEVICE's gate driven through a source of OFFSET volts
proc variant {name statements device offset} {
    set words [statement_words [join $statements]]
    foreach taken {voffset offset_gate} {
        if {[lsearch -exact -nocase $words $taken] >= 0} {
            stop "$name: the netlist already uses $taken, which the offset copy needs"
        }
    }

    set lines [list "* $name with the gate of [dict get $device name] offset by [format %.6g $offset] V"]
    set index -1
    foreach statement $statements {
        incr index
        if {$index == 0} {
            set statement [join [lreplace [statement_words $statement] 1 1 [variant_name $name [dict get $device name]]]]
        } elseif {$index == [dict get $device index]} {
            set statement [join [lreplace [statement_words $statement] 2 2 offset_gate]]
        }
        lappend lines $statement
    }
    lappend lines "voffset offset_gate [dict get $device gate] [format %.6g $offset]" .ends
    join $lines \n
}

# deck

# An offset copy's instance and output nodes carry the shifted device's
# name after the state.
proc probe_name {name bits device} {
    expr {$device eq "" ? "${name}_$bits" : "${name}_${bits}_$device"}
}

# An output is a net of the deck, and an inner node is read inside its
# instance.
proc probe_voltage {name cell bits device node} {
    set probe [probe_name $name $bits $device]
    if {[lsearch -exact [dict get $cell outputs] $node] >= 0} {
        return "v([string tolower ${probe}_$node])"
    }
    return "v([string tolower x_$probe.$node])"
}

proc instance {name cell bits netlist_ports {device ""}} {
    set probe [probe_name $name $bits $device]
    set nodes [dict create]
    foreach {port node} $::supply_ports {
        dict set nodes [string tolower $port] $node
    }
    foreach input [dict get $cell inputs] bit [split $bits ""] {
        dict set nodes [string tolower $input] [expr {$bit ? "high" : "0"}]
    }
    foreach output [dict get $cell outputs] {
        dict set nodes [string tolower $output] [string tolower ${probe}_$output]
    }
    set described [lsort [string tolower [dict get $cell ports]]]
    if {[lsort [string tolower $netlist_ports]] ne $described || [lsort [dict keys $nodes]] ne $described} {
        stop "$name: the netlist's ports $netlist_ports differ from the description's [dict get $cell ports]"
    }
    set line [list x_$probe]
    foreach port $netlist_ports {
        lappend line [dict get $nodes [string tolower $port]]
    }
    lappend line [expr {$device eq "" ? $name : [variant_name $name $device]}]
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
    set sigmas [dict get $options offset]

    set cell_found [cell_devices $cells $netlist]

    # offset copies
    set copies {}
    if {$sigmas != 0} {
        set path [dict get $options mismatch]
        if {$path eq ""} {
            set path [file join [file dirname [dict get $options models]] continuous models_global.spice]
        }
        set figures [read_mismatch $path]
        dict for {name found} $cell_found {
            set off [concat {*}[dict values [dict get $found off]]]
            foreach device [dict get $found devices] {
                if {$device ni $off} continue
                set offset [gate_offset $device $sigmas $figures $path]
                lappend copies [variant $name [dict get $found statements] $device $offset]
            }
        }
    }

    puts "ovel_lv output levels at section $section"
    puts ""
    puts "* Lower gmin so that only the devices' leakage pulls an output off its rail."
    puts ".option gmin=1e-15"
    puts ".lib [dict get $options models] $section"
    puts ".include $netlist"
    puts ""
    foreach copy $copies {
        puts $copy
        puts ""
    }
    puts "vvpwr vpwr 0 $vdd"
    puts "vhigh high 0 $vdd"
    puts ""

    set echoes {}
    set offset_echoes {}
    dict for {name cell} $cells {
        set found [dict get $cell_found $name]
        foreach bits [states [dict get $cell inputs]] {
            puts [instance $name $cell $bits [dict get $ports $name]]
            foreach node [dict get $found nodes] {
                set level [node_level $cell $found $node $bits]
                lappend echoes "  let voltage = [probe_voltage $name $cell $bits "" $node]"
                lappend echoes "  echo \"$name,$bits,[string tolower $node],\$temperature,\$&voltage,$level\" >> levels.csv"
            }
        }
        if {$sigmas == 0} continue
        foreach bits [states [dict get $cell inputs]] {
            foreach device [dict get $found off $bits] {
                set device [dict get $device name]
                puts [instance $name $cell $bits [dict get $ports $name] $device]
                foreach node [dict get $found nodes] {
                    set level [node_level $cell $found $node $bits]
                    set fields [list $name $bits [string tolower $node] [string tolower $device] [format %g $sigmas]]
                    lappend offset_echoes "  let voltage = [probe_voltage $name $cell $bits $device $node]"
                    lappend offset_echoes "  echo \"[join $fields ,],\$temperature,\$&voltage,$level\" >> levels_offset.csv"
                }
            }
        }
    }

    puts ""
    puts ".control"
    puts "echo \"[join $::columns ,]\" > levels.csv"
    if {$sigmas != 0} {
        puts "echo \"[join $::offset_columns ,]\" > levels_offset.csv"
    }
    puts "foreach temperature [dict get $options temperatures]"
    puts "  set temp = \$temperature"
    puts "  op"
    puts [join [concat $echoes $offset_echoes] \n]
    puts "* Drop the results so that a failed op leaves no old values to echo."
    puts "  destroy all"
    puts "end"
    puts ".endc"
    puts ""
    puts ".end"
}

# report

# points of one section, where OFFSET holds the sigmas for the offset file
# and is empty for the nominal one
proc read_section {path columns cell_found temperatures offset measured_name} {
    upvar $measured_name measured
    set unreadable {}
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lmap field [split [lindex $lines 0] ,] {string trim $field}] ne $columns} {
        return [list "[file tail $path] does not begin with the line [join $columns ,]"]
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [dict create]
        foreach column $columns field [split $line ,] {
            dict set row $column [string trim $field]
        }
        set cell [dict get $row cell]
        set bits [dict get $row state]
        set temperature [dict get $row temperature]
        if {![dict exists $cell_found $cell]
            || ![dict exists $cell_found $cell off $bits]
            || [set node [lsearch -inline -exact -nocase [dict get $cell_found $cell nodes] [dict get $row node]]] eq ""
            || ![is_number $temperature]
            || [format %g $temperature] ni $temperatures} {
            lappend unreadable "line $number names no point of the bench: $line"
            continue
        }
        set key [list $cell $bits $node]
        if {[dict size $offset] > 0} {
            set shifted [lmap device [dict get $cell_found $cell off $bits] {dict get $device name}]
            set device [lsearch -inline -exact -nocase $shifted [dict get $row device]]
            if {$device eq ""} {
                lappend unreadable "line $number names no device shifted in its state: $line"
                continue
            }
            set sigmas [dict get $row sigmas]
            if {![is_number $sigmas] || $sigmas != [dict get $offset sigmas]} {
                lappend unreadable "line $number has an offset of $sigmas sigma, not [dict get $offset sigmas]: $line"
                continue
            }
            lappend key $device
        }
        lappend key [format %g $temperature]
        if {[dict exists $measured $key]} {
            lappend unreadable "line $number repeats a point: $line"
            continue
        }
        dict set measured $key [list [dict get $row voltage] [dict get $row level]]
    }
    return $unreadable
}

# The worst level of NODE at one point over PROBES, each a state and a
# shifted device or none, as its distance from the rail in percent of VDD,
# or else the reason that the point failed.
proc worst_level {name cell found node probes points temperature vdd} {
    set worst ""
    foreach probe $probes {
        lassign $probe bits device
        set state [state_text [dict get $cell inputs] $bits]
        set where [expr {$device eq "" ? "state $state" : "state $state, device $device"}]
        set key [list $name $bits $node]
        if {$device ne ""} {
            lappend key $device
        }
        lappend key $temperature
        if {![dict exists $points $key]} {
            return [list "missing $where" ""]
        }
        lassign [dict get $points $key] voltage level
        if {$voltage eq ""} {
            return [list "missing value in $where" ""]
        }
        if {![is_number $voltage]} {
            return [list "not a number in $where: $voltage" ""]
        }
        set expected [node_level $cell $found $node $bits]
        if {$level ne $expected} {
            return [list "level $level in $where, where the netlist gives $expected" ""]
        }
        set distance [expr {100.0 * abs($voltage - $level * $vdd) / $vdd}]
        if {$worst eq "" || $distance > [lindex $worst 0]} {
            set worst [list $distance $state $device $level $voltage]
        }
    }
    if {$worst eq ""} {
        return [list "no state to judge" ""]
    }
    return [list "" $worst]
}

# one table of every cell, section, temperature and judged node
proc judge_table {cells cell_found probes sections temperatures void measured judge listed bound vdd with_device} {
    set header [list cell section temp_c node worst_state level voltage_v pct_of_vdd verdict]
    if {$with_device} {
        set header [linsert $header 5 device]
    }
    set lines [list $header]
    set counts [dict create points 0 pass 0 past 0 listed 0 stale 0 failed 0]
    set worst ""
    dict for {name cell} $cells {
        set found [dict get $cell_found $name]
        foreach section $sections {
            foreach temperature $temperatures {
                foreach node [dict get $found nodes] {
                    dict incr counts points
                    set point [list $name $section $temperature $node]
                    if {[dict exists $void $section]} {
                        set failure [dict get $void $section]
                    } else {
                        set points [expr {[dict exists $measured $section] ? [dict get $measured $section] : {}}]
                        lassign [worst_level $name $cell $found $node [dict get $probes $name] $points $temperature $vdd] \
                            failure row_worst
                    }
                    if {$failure ne ""} {
                        dict incr counts failed
                        lappend lines [concat $point [lrepeat [expr {[llength $header] - 5}] -] [list $failure]]
                        continue
                    }

                    lassign $row_worst distance state device level voltage
                    set is_listed [expr {[join $point /] in $listed}]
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
                    set row [concat $point [list $state $level [format %.6g $voltage] [format %.3f $distance] $verdict]]
                    if {$with_device} {
                        set row [linsert $row 5 $device]
                    }
                    lappend lines $row
                    if {$worst eq "" || $distance > [lindex $worst 0]} {
                        set worst [list $distance $name $section $temperature $state $node $device]
                    }
                }
            }
        }
    }
    return [list $lines $counts $worst]
}

proc totals {counts judge} {
    if {$judge} {
        return "[dict get $counts points] points, [dict get $counts pass] pass, [dict get $counts past] past the bound ([dict get $counts listed] listed), [dict get $counts stale] stale, [dict get $counts failed] failed"
    }
    return "[dict get $counts points] points, [dict get $counts failed] failed"
}

proc report {cells limits options results} {
    set vdd [dict get $limits vdd]
    set bound [dict get $limits bound]
    set judge [expr {[dict get $options judge] ne ""}]
    set sigmas [dict get $options offset]
    set sections [dict get $options sections]
    set temperatures [lmap temperature [dict get $options temperatures] {format %g $temperature}]

    set netlist [dict get $options netlist]
    if {$netlist eq ""} {
        stop "report needs the -netlist of the deck"
    }
    if {![file exists $netlist]} {
        stop "no netlist $netlist"
    }
    set cell_found [cell_devices $cells $netlist]

    # states, and the devices shifted in each
    set probes [dict create]
    set offset_probes [dict create]
    dict for {name found} $cell_found {
        dict set probes $name [lmap bits [dict keys [dict get $found off]] {list $bits ""}]
        dict set offset_probes $name {}
        dict for {bits devices} [dict get $found off] {
            foreach device $devices {
                dict lappend offset_probes $name [list $bits [dict get $device name]]
            }
        }
    }
    set offset [expr {$sigmas != 0 ? [dict create sigmas $sigmas] : {}}]

    # read every section
    set messages {}
    set void [dict create]
    set offset_void [dict create]
    set measured [dict create]
    set offset_measured [dict create]
    foreach section $sections {
        set folder [file join $results $section]
        foreach message [log_errors [file join $folder ngspice.out]] {
            lappend messages "ngspice: $section: $message"
            dict set void $section "ngspice error"
            dict set offset_void $section "ngspice error"
        }

        set path [file join $folder levels.csv]
        if {![file exists $path]} {
            dict set void $section "no output file"
        } else {
            set points [dict create]
            foreach message [read_section $path $::columns $cell_found $temperatures {} points] {
                lappend messages "results: $section: $message"
                dict set void $section "unreadable results"
            }
            dict set measured $section $points
        }

        if {$sigmas == 0} continue
        set path [file join $folder levels_offset.csv]
        if {![file exists $path]} {
            dict set offset_void $section "no offset file"
            continue
        }
        set points [dict create]
        foreach message [read_section $path $::offset_columns $cell_found $temperatures $offset points] {
            lappend messages "results: $section: [file tail $path] $message"
            dict set offset_void $section "unreadable offset results"
        }
        dict set offset_measured $section $points
    }

    # judge every cell, section, temperature and node
    set listed [expr {$judge ? [pending_keys [dict get $options judge] levels] : {}}]
    lassign [judge_table $cells $cell_found $probes $sections $temperatures $void $measured $judge $listed $bound $vdd no] \
        lines counts worst
    set failed [dict get $counts failed]
    set points [dict get $counts points]
    set missed [expr {[dict get $counts past] > [dict get $counts listed] || [dict get $counts stale] > 0}]
    print_table $lines
    if {$sigmas != 0} {
        set listed [expr {$judge ? [pending_keys [dict get $options judge] levels_mismatch] : {}}]
        lassign [judge_table $cells $cell_found $offset_probes $sections $temperatures $offset_void $offset_measured \
            $judge $listed $bound $vdd yes] offset_lines offset_counts offset_worst
        incr failed [dict get $offset_counts failed]
        incr points [dict get $offset_counts points]
        set missed [expr {$missed || [dict get $offset_counts past] > [dict get $offset_counts listed]
            || [dict get $offset_counts stale] > 0}]
        puts ""
        puts "with each off device in turn [format %g $sigmas] sigma toward leakage"
        print_table $offset_lines
    }
    foreach message $messages {
        puts $message
    }

    # totals and worst
    puts [totals $counts $judge]
    if {$sigmas != 0} {
        puts "with the offset: [totals $offset_counts $judge]"
    }

    # A worst taken over part of the points would pass for the whole, so
    # none is printed while any point has failed.
    if {$failed > 0} {
        set figures [expr {$sigmas != 0 ? "worst_pct and worst_mismatch_pct" : "worst_pct"}]
        puts "$figures not given, since $failed of $points points failed"
        exit 1
    }
    lassign $worst distance name section temperature state node
    puts "worst: $name at $section $temperature C, state $state, node $node"
    puts "worst_pct = [format %.3f $distance]"
    if {$sigmas != 0} {
        lassign $offset_worst distance name section temperature state node device
        puts "worst with the offset: $name at $section $temperature C, state $state, node $node, device $device"
        puts "worst_mismatch_pct = [format %.3f $distance]"
    }
    if {$judge && $missed} {
        exit 1
    }
}

set argv [lassign $argv command]
if {$command ni {schematic deck report cells}} {
    stop "usage: tclsh levels.tcl schematic|deck|report|cells ?options? ?RESULTS?"
}
lassign [options $argv {
    cells cells limits signoff/ovel_lv.limits.toml netlist "" models "" section ""
    sections "" temperatures "" judge "" offset 0 mismatch "" config signoff/ovel_lv.toml
}] given arguments
set cells [logic_cells [read_descriptions [dict get $given cells]]]
if {[dict size $cells] == 0} {
    stop "[dict get $given cells]: no logic cell is described"
}
if {![is_number [dict get $given offset]] || [dict get $given offset] < 0} {
    stop "-offset takes a number of sigmas, not [dict get $given offset]"
}

switch -- $command {
    schematic {
        schematic $cells [dict get $given cells]
    }
    cells {
        puts [join [configured_cells [dict get $given config] $cells]]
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

source [file join [file dirname [info script]] .. char cells.tcl]
source [file join [file dirname [info script]] bins.tcl]
source [file join [file dirname [info script]] schematic.tcl]
source [file join [file dirname [info script]] tables.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set supplies {VPWR VGND}
set variant_columns {variant cell stage series_l_um chains pullup_w_um pullup_l_um drawn_pullup_l_um}
set figure_columns {variant nominal_pct mismatch_pct worst}

# Lengths keep two decimals, and a third where the kit's 5 nm grid needs it.
proc format_length {length} {
    regsub {(\.\d\d)0$} [format %.3f $length] {\1}
}

# lengths in nm keep the variant names free of dots
proc length_code {length} {
    format %d [expr {round($length * 1000)}]
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# stages and chains

# Items that share a node form one group, and the groups come in the order
# of their first item. NODES holds each item's joining nodes.
proc connected {nodes} {
    set owner [dict create]
    set groups {}
    set item -1
    foreach item_nodes $nodes {
        incr item
        set joined [lsort -unique -integer [lmap node $item_nodes {
            if {![dict exists $owner $node]} continue
            dict get $owner $node
        }]]
        if {[llength $joined] == 0} {
            set group [llength $groups]
            lappend groups [list $item]
        } else {
            set group [lindex $joined 0]
            lset groups $group [concat [lindex $groups $group] $item]
            foreach other [lrange $joined 1 end] {
                lset groups $group [concat [lindex $groups $group] [lindex $groups $other]]
                lset groups $other {}
                dict for {node previous} $owner {
                    if {$previous == $other} {
                        dict set owner $node $group
                    }
                }
            }
        }
        foreach node $item_nodes {
            dict set owner $node $group
        }
    }
    lmap group $groups {
        if {[llength $group] == 0} continue
        lsort -integer $group
    }
}

proc channel_nodes {device ends} {
    lmap node [list [dict get $device drain] [dict get $device source]] {
        if {$node in $ends} continue
        set node
    }
}

# A stage is a channel-connected group of devices, joined through drain and
# source nodes other than the supplies, and is named by its output, the one
# node of the group that both an n-channel and a p-channel device touch.
proc stages {name devices} {
    set stages {}
    foreach group [connected [lmap device $devices {channel_nodes $device $::supplies}]] {
        set members [lmap index $group {lindex $devices $index}]
        set touched [dict create n {} p {}]
        foreach device $members {
            dict lappend touched [device_kind $device] {*}[channel_nodes $device $::supplies]
        }
        set outputs [lmap node [lsort -unique [dict get $touched n]] {
            if {$node ni [dict get $touched p]} continue
            set node
        }]
        set names [join [lmap device $members {dict get $device name}] {, }]
        if {[llength $outputs] == 0} {
            stop "$name: the stage of $names has no node that both an n-channel and a p-channel device touch"
        }
        if {[llength $outputs] > 1} {
            stop "$name: the stage of $names has [llength $outputs] nodes that both an n-channel and a p-channel device touch ([join $outputs {, }]), where a stage has one output"
        }
        lappend stages [dict create output [lindex $outputs 0] devices $members]
    }
    return $stages
}

# An n-channel device is in series when its drain or source is a node of
# its stage other than the output and the supplies.
proc is_series {device output} {
    expr {[device_kind $device] eq "n" && [llength [channel_nodes $device [concat $output $::supplies]]] > 0}
}

proc series_devices {stage} {
    lmap device [dict get $stage devices] {
        if {![is_series $device [dict get $stage output]]} continue
        set device
    }
}

# the names of each chain of series devices, which share inner nodes
proc chains {stage} {
    set ends [concat [dict get $stage output] $::supplies]
    set series [series_devices $stage]
    lmap group [connected [lmap device $series {channel_nodes $device $ends}]] {
        lmap index $group {dict get [lindex $series $index] name}
    }
}

proc series_text {stage} {
    set lengths [lsort -unique -real [lmap device [series_devices $stage] {dict get $device parameters l}]]
    expr {[llength $lengths] ? [join $lengths /] : "-"}
}

# the one width or length of a stage's pull-ups
proc pullup_size {name stage key} {
    set values [lsort -unique -real [lmap device [dict get $stage devices] {
        if {[device_kind $device] ne "p"} continue
        dict get $device parameters $key
    }]]
    if {[llength $values] != 1} {
        set what [dict get {w widths l lengths} $key]
        stop "$name: the pull-ups of stage [dict get $stage output] have [llength $values] $what ([join $values {, }]), and the search takes one a stage"
    }
    lindex $values 0
}

proc write_variant {folder name cell_text ports devices} {
    file mkdir [file join $folder $name]
    set channel [open [file join $folder $name cell.tcl] w]
    puts -nonewline $channel $cell_text
    close $channel

    set channel [open [file join $folder $name $name.cdl] w]
    puts $channel ".SUBCKT $name [join $ports]"
    foreach device $devices {
        set line [list [dict get $device name] [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device body] [dict get $device model]]
        dict for {key value} [dict get $device parameters] {
            lappend line [string toupper $key]=$value
        }
        puts $channel [join $line]
    }
    puts $channel ".ENDS"
    close $channel
}

# variants

# Each stage of every logic cell is written at each pull-up length with the
# other stages as drawn. A stage with series n-channel devices is also
# written with those devices at the series length, with all its chains and
# with one chain fewer. Variant names carry the stage in lower case, as
# ngspice lowers the names of subcircuits.
proc variants {cells options} {
    set folder [dict get $options cells]
    set out [dict get $options out]
    set lengths [dict get $options lengths]
    set series_length [dict get $options series_length]
    if {[llength $lengths] == 0 || [llength [lmap length $lengths {if {[is_number $length]} continue; set length}]] > 0} {
        stop "-lengths must be a list of numbers: $lengths"
    }
    if {![is_number $series_length]} {
        stop "-series_length must be a number: $series_length"
    }
    file delete -force [file join $out cells]
    set rows [list [join $::variant_columns ,]]

    dict for {name cell} $cells {
        lassign [read_schematic [file join $folder $name $name.cdl]] ports devices
        set cell_text [read_text [file join $folder $name cell.tcl]]

        foreach stage [stages $name $devices] {
            set output [dict get $stage output]
            set prefix ${name}__[string tolower $output]
            set members [lmap device [dict get $stage devices] {dict get $device name}]
            set width [pullup_size $name $stage w]
            set drawn_length [pullup_size $name $stage l]
            set drawn_chains [chains $stage]

            set arrangements [list [list "" [llength $drawn_chains]]]
            if {[llength $drawn_chains] > 0} {
                lappend arrangements [list $series_length [llength $drawn_chains]]
            }
            if {[llength $drawn_chains] > 1} {
                lappend arrangements [list $series_length [expr {[llength $drawn_chains] - 1}]]
            }

            foreach arrangement $arrangements {
                lassign $arrangement series count
                set dropped [concat {*}[lrange $drawn_chains $count end]]
                foreach length $lengths {
                    set variant ${prefix}__pullup[length_code $length]
                    if {$series ne ""} {
                        set variant ${prefix}__series[length_code $series]_chains${count}__pullup[length_code $length]
                    }
                    set changed {}
                    foreach device $devices {
                        set device_name [dict get $device name]
                        if {$device_name in $dropped} continue
                        if {$device_name in $members} {
                            if {[device_kind $device] eq "p"} {
                                dict set device parameters l $length
                            } elseif {$series ne "" && [is_series $device $output]} {
                                dict set device parameters l $series
                            }
                        }
                        lappend changed $device
                    }
                    write_variant [file join $out cells] $variant $cell_text $ports $changed
                    set shown_series [expr {$series eq "" ? [series_text $stage] : $series}]
                    lappend rows [join [list $variant $name $output $shown_series $count $width \
                        [format_length $length] [format_length $drawn_length]] ,]
                }
            }
        }
    }

    write_lines [file join $out variants.csv] $rows
}

# per-variant figures

# Each variant's lines are copied out of every file of every section's
# results into a folder of its own, so that the levels report judges that
# cell alone.
proc split_results {results variant folder sections} {
    foreach section $sections {
        set from [file join $results $section]
        set to [file join $folder $section]
        file mkdir $to
        if {[file exists [file join $from ngspice.out]]} {
            file copy -force [file join $from ngspice.out] $to
        }
        foreach path [glob -nocomplain -directory $from *.csv] {
            set lines [split [string trimright [read_text $path] \n] \n]
            set kept [list [lindex $lines 0]]
            foreach line [lrange $lines 1 end] {
                if {[lindex [split $line ,] 0] eq $variant} {
                    lappend kept $line
                }
            }
            write_lines [file join $to [file tail $path]] $kept
        }
    }
}

# The drawn cells give one row a stage under one variant, which is reported
# once.
proc collect {options} {
    set out [dict get $options out]
    set results [dict get $options results]
    set sections [dict get $options sections]
    set temperatures [dict get $options temperatures]
    set variants [lsort -unique [lmap row [read_csv [file join $out variants.csv] $::variant_columns] {
        dict get $row variant
    }]]
    set rows [list [join $::figure_columns ,]]
    set failed 0

    foreach variant $variants {
        set folder [file join $out split $variant]
        file delete -force $folder
        file mkdir [file join $folder cells]
        file copy [file join $out cells $variant] [file join $folder cells $variant]
        split_results $results $variant [file join $folder results] $sections

        set command [list tclsh [file join $::root benches levels.tcl] report -cells [file join $folder cells] \
            -limits [dict get $options limits] -offset [dict get $options offset] -netlist [dict get $options netlist] \
            -sections $sections -temperatures $temperatures [file join $folder results]]
        set status [catch {exec {*}$command 2>@1} output]
        write_lines [file join $folder report] [list $output]
        set figures [dict create]
        foreach line [split $output \n] {
            if {[regexp {^(worst_pct|worst_mismatch_pct) = (\S+)$} $line -> key value]} {
                dict set figures $key $value
            } elseif {[regexp {^worst with the offset: (.*)$} $line -> where]} {
                dict set figures where $where
            }
        }
        if {$status || ![dict exists $figures worst_pct] || ![dict exists $figures worst_mismatch_pct]
                || ![is_number [dict get $figures worst_pct]] || ![is_number [dict get $figures worst_mismatch_pct]]} {
            puts stderr "$variant: the levels report gave no figures, see [file join $folder report]"
            incr failed
            continue
        }
        set where [expr {[dict exists $figures where] ? [dict get $figures where] : "-"}]
        lappend rows [join [list $variant [dict get $figures worst_pct] [dict get $figures worst_mismatch_pct] \
            [string map {, ""} $where]] ,]
    }
    if {$failed > 0} {
        stop "$failed of [llength $variants] variants have no figures"
    }
    write_lines [dict get $options figures] $rows
}

# the rule

# The shortest length clear of a bin edge whose level with the offset is
# within the bound, or "" when none is.
proc shortest_passing {candidates bound} {
    set best ""
    foreach candidate $candidates {
        lassign $candidate length level on_edge
        if {$on_edge} continue
        if {$level > $bound} continue
        if {$best eq "" || $length < $best} {
            set best $length
        }
    }
    return $best
}

proc against_drawn {length drawn} {
    if {$length < $drawn - $::length_tolerance} {
        return "shorter than drawn"
    }
    if {$length > $drawn + $::length_tolerance} {
        return "longer than drawn"
    }
    return "as drawn"
}

proc read_figures {path} {
    set figures [dict create]
    foreach row [read_csv $path $::figure_columns] {
        foreach key {nominal_pct mismatch_pct} {
            if {![is_number [dict get $row $key]]} {
                stop "$path: $key of [dict get $row variant] is not a number: [dict get $row $key]"
            }
        }
        dict set figures [dict get $row variant] $row
    }
    return $figures
}

proc read_variants {path} {
    set rows [read_csv $path $::variant_columns]
    set drawn [dict create]
    foreach row $rows {
        foreach key {pullup_w_um pullup_l_um drawn_pullup_l_um} {
            if {![is_number [dict get $row $key]]} {
                stop "$path: $key of [dict get $row variant] is not a number: [dict get $row $key]"
            }
        }
        set stage [list [dict get $row cell] [dict get $row stage]]
        set length [dict get $row drawn_pullup_l_um]
        if {[dict exists $drawn $stage] && [against_drawn $length [dict get $drawn $stage]] ne "as drawn"} {
            stop "$path: stage [lindex $stage 1] of [lindex $stage 0] has the drawn lengths [dict get $drawn $stage] and $length"
        }
        dict set drawn $stage $length
    }
    return $rows
}

proc figure_of {figures path variant} {
    if {![dict exists $figures $variant]} {
        stop "$path has no row for $variant"
    }
    dict get $figures $variant
}

proc percent {value} {
    expr {$value eq "-" ? "-" : "$value%"}
}

proc pick {options} {
    set variants [read_variants [dict get $options variants]]
    set figures [read_figures [dict get $options figures]]
    if {[catch {read_bins [dict get $options models] pfet_01v8_lvt} bins]} {
        stop $bins
    }
    set bound [dict get $options bound]
    if {![is_number $bound]} {
        stop "-bound must be a number: $bound"
    }
    set written "written by make [dict get $options target]"

    # every variant, grouped by cell, stage and arrangement
    set groups [dict create]
    set drawn_lengths [dict create]
    set lines [list $written "cell,stage,series_l_um,chains,pullup_l_um,bin_edge,nominal_pct,mismatch_pct,holds,worst"]
    foreach row $variants {
        set variant [dict get $row variant]
        set figure [figure_of $figures [dict get $options figures] $variant]
        set length [dict get $row pullup_l_um]
        set key [list [dict get $row cell] [dict get $row stage] [dict get $row series_l_um] [dict get $row chains]]
        dict set drawn_lengths $key [dict get $row drawn_pullup_l_um]
        if {[catch {bin_edge $bins [dict get $row pullup_w_um] $length} on_edge]} {
            stop "$variant: $on_edge"
        }
        dict lappend groups $key [list $length [dict get $figure mismatch_pct] $on_edge $figure]
        set holds [expr {[dict get $figure mismatch_pct] <= $bound ? "yes" : "no"}]
        lappend lines [join [concat $key [list $length $on_edge [format %.2f [dict get $figure nominal_pct]] \
            [format %.2f [dict get $figure mismatch_pct]] $holds [dict get $figure worst]]] ,]
    }
    write_lines [dict get $options levels_out] $lines

    # the rule's length beside the drawn one, then each drawn cell as extracted
    set columns {cell stage netlist series_l_um chains pullup_l_um drawn_pullup_l_um against_drawn nominal_pct mismatch_pct holds}
    set rows {}
    dict for {key candidates} $groups {
        lassign $key cell stage series chains
        set drawn [dict get $drawn_lengths $key]
        set length [shortest_passing $candidates $bound]
        if {$length eq ""} {
            lappend rows [list $cell $stage schematic $series $chains none [format_length $drawn] - - - no]
            continue
        }
        foreach candidate $candidates {
            lassign $candidate candidate_length level on_edge figure
            if {$candidate_length == $length} break
        }
        lappend rows [list $cell $stage schematic $series $chains [format_length $length] [format_length $drawn] \
            [against_drawn $length $drawn] [format %.2f [dict get $figure nominal_pct]] \
            [format %.2f [dict get $figure mismatch_pct]] yes]
    }
    if {[dict get $options drawn_variants] ne ""} {
        set drawn [read_figures [dict get $options drawn_figures]]
        foreach row [read_variants [dict get $options drawn_variants]] {
            set figure [figure_of $drawn [dict get $options drawn_figures] [dict get $row variant]]
            set holds [expr {[dict get $figure mismatch_pct] <= $bound ? "yes" : "no"}]
            lappend rows [list [dict get $row cell] [dict get $row stage] extracted [dict get $row series_l_um] \
                [dict get $row chains] [format_length [dict get $row pullup_l_um]] \
                [format_length [dict get $row drawn_pullup_l_um]] - [format %.2f [dict get $figure nominal_pct]] \
                [format %.2f [dict get $figure mismatch_pct]] $holds]
        }
    }

    # by cell, then stage in the order first met
    set order [dict create]
    foreach row $rows {
        set stage [lrange $row 0 1]
        if {![dict exists $order $stage]} {
            dict set order $stage [dict size $order]
        }
    }
    set ranked [lmap row $rows {list [dict get $order [lrange $row 0 1]] $row}]
    set rows [lsort -index 0 [lmap entry [lsort -integer -index 0 $ranked] {lindex $entry 1}]]
    write_lines [dict get $options rule_out] [concat [list $written [join $columns ,]] [lmap row $rows {join $row ,}]]

    if {[dict get $options rst] ne ""} {
        set lines [list ".. Written by make [dict get $options target]." "" ".. list-table::" "   :header-rows: 1" ""]
        foreach title {Cell Stage Netlist "Series n-channel L (um)" Chains "Pull-up L (um)" "Drawn pull-up L (um)"
                "Against drawn" "Worst level, nominal" "Worst level, with the offset" "Holds the rule"} {
            lappend lines "   [expr {$title eq "Cell" ? "* -" : "  -"}] $title"
        }
        foreach row $rows {
            lassign $row cell stage netlist series chains length drawn against nominal mismatch holds
            if {$length eq "none"} {
                set length "none up to [format_length [lindex [lsort -real [lmap row $variants {dict get $row pullup_l_um}]] end]]"
            }
            set first 1
            foreach field [list $cell $stage $netlist $series [expr {$chains == 0 ? "-" : $chains}] $length $drawn \
                    $against [percent $nominal] [percent $mismatch] $holds] {
                lappend lines "   [expr {$first ? "* -" : "  -"}] $field"
                set first 0
            }
        }
        write_lines [dict get $options rst] $lines
    }
}

# the drawn logic cells, one row a stage, for their extracted netlists
proc drawn {cells options} {
    set out [dict get $options out]
    set folder [dict get $options cells]
    file delete -force [file join $out cells]
    set rows [list [join $::variant_columns ,]]
    dict for {name cell} $cells {
        lassign [read_schematic [file join $folder $name $name.cdl]] ports devices
        set stages [stages $name $devices]
        file mkdir [file join $out cells $name]
        file copy [file join $folder $name cell.tcl] [file join $out cells $name cell.tcl]
        foreach stage $stages {
            set length [format_length [pullup_size $name $stage l]]
            lappend rows [join [list $name $name [dict get $stage output] [series_text $stage] \
                [llength [chains $stage]] [pullup_size $name $stage w] $length $length] ,]
        }
    }
    write_lines [file join $out variants.csv] $rows
}

set argv [lassign $argv command]
lassign [options $argv {
    cells cells out "" lengths "" series_length 0.5 results "" sections "" temperatures "" netlist ""
    limits signoff/ovel_lv.limits.toml offset 3 figures "" variants "" models "" bound 10
    levels_out "" rule_out "" rst "" drawn_variants "" drawn_figures "" target study_pullup_length
}] given arguments

switch -- $command {
    variants {
        if {[dict get $given out] eq ""} {
            stop "variants needs -out"
        }
        variants [logic_cells [read_descriptions [dict get $given cells]]] $given
    }
    drawn {
        if {[dict get $given out] eq ""} {
            stop "drawn needs -out"
        }
        drawn [logic_cells [read_descriptions [dict get $given cells]]] $given
    }
    collect {
        foreach name {out results sections temperatures figures netlist} {
            if {[dict get $given $name] eq ""} {
                stop "collect needs -$name"
            }
        }
        collect $given
    }
    pick {
        foreach name {variants figures models levels_out rule_out} {
            if {[dict get $given $name] eq ""} {
                stop "pick needs -$name"
            }
        }
        pick $given
    }
    default {
        stop "usage: tclsh pullup.tcl variants|drawn|collect|pick ?options?"
    }
}

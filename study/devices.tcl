package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] benches report.tcl]
source [file join [file dirname [file normalize [info script]]] bins.tcl]

set columns {device w_um l_um corner on_current_a off_current_a load1_f load2_f t50_load1_s t50_load2_s
    gate_charge_c gate_swing_v diffusion_charge_c diffusion_swing_v}
set result_columns {device l_um corner bin_edge on_na_per_um off_pa_per_um r_kohm_um r_finger_kohm
    gate_ff_per_um diffusion_ff_per_um}

set supply 0.5

proc usage {} {
    puts stderr "usage: tclsh devices.tcl report -deck DECK -models FILE -corners CORNERS -csv FILE -rst FILE RESULTS"
    puts stderr "       tclsh devices.tcl edge -models FILE DEVICE W L"
    exit 2
}

# number rounded to three significant figures, written without an exponent
proc significant {value} {
    if {$value == 0} {
        return 0
    }
    set rounded [format %.2e $value]
    scan [lindex [split $rounded e] 1] %d exponent
    set places [expr {max(0, 2 - $exponent)}]
    return [format %.*f $places $rounded]
}

proc length_key {value} {
    format %.4f $value
}

# devices and lengths of the deck
# A subcircuit of the deck measures the device that its instances name, and
# each instance of it gives one length.
proc deck_devices {path} {
    set subcircuits [dict create]
    set current ""
    set expected {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current ""
        } elseif {$current ne "" && [regexp -nocase {\ssky130_fd_pr__(\S+)\s} $line -> device]} {
            set device [string tolower $device]
            if {[dict exists $subcircuits $current] && [dict get $subcircuits $current] ne $device} {
                error "$path: subcircuit $current measures both [dict get $subcircuits $current] and $device"
            }
            dict set subcircuits $current $device
        }
    }
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^x\S*\s.*\s(\S+)\s+l\s*=\s*(\S+)\s*$} $line -> name length]} {
            set name [string tolower $name]
            if {[dict exists $subcircuits $name]} {
                if {![is_number $length]} {
                    error "$path: length $length is not a number"
                }
                lappend expected [list [dict get $subcircuits $name] [length_key $length]]
            }
        }
    }
    if {![llength $expected]} {
        error "$path: no device instances"
    }
    return $expected
}

# Errors of the log belong to the device whose figures the deck was taking,
# which it names before each; errors before the first name belong to all.
proc log_errors_by_device {path} {
    set errors [dict create]
    if {![file exists $path]} {
        dict set errors * [list "no log [file tail $path]"]
        return $errors
    }
    set device *
    foreach line [split [read_text $path] \n] {
        if {[regexp {^figures of \S+, (\S+) at l = (\S+) um} $line -> name length]} {
            set device [list $name [length_key $length]]
        } elseif {[regexp -nocase $::error_pattern $line]} {
            dict lappend errors $device "ngspice: [string trim $line]"
        }
    }
    return $errors
}

proc read_results {path} {
    set rows {}
    set channel [open $path]
    set header [split [string trim [gets $channel]] ,]
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        lappend rows [split [string trim $line] ,]
    }
    close $channel
    return [list $header $rows]
}

# figures of one row, or an error naming what is wrong with it
proc figures {row} {
    foreach name $::columns {
        set value [dict get $row $name]
        if {$name ni {device corner} && ![is_number $value]} {
            if {$value eq ""} {
                error "no value for $name"
            }
            error "not a number for $name: $value"
        }
    }
    dict with row {
        if {$w_um <= 0} {
            error "width $w_um um"
        }
        if {$load1_f <= 0 || $load2_f <= $load1_f} {
            error "loads $load1_f and $load2_f F"
        }
        if {$t50_load1_s <= 0 || $t50_load2_s <= $t50_load1_s} {
            error "times $t50_load1_s and $t50_load2_s s do not grow with the load"
        }
        if {abs($gate_swing_v) < 1e-3 || abs($diffusion_swing_v) < 1e-3} {
            error "swings $gate_swing_v and $diffusion_swing_v V"
        }
        set resistance [expr {($t50_load2_s - $t50_load1_s) / (log(2) * ($load2_f - $load1_f))}]
        set gate [expr {$gate_charge_c / $gate_swing_v}]
        set diffusion [expr {$diffusion_charge_c / $diffusion_swing_v}]
        if {$gate <= 0 || $diffusion <= 0} {
            error "capacitances $gate and $diffusion F, not positive"
        }
        return [dict create \
            on_na_per_um [expr {abs($on_current_a) * 1e9 / $w_um}] \
            off_pa_per_um [expr {abs($off_current_a) * 1e12 / $w_um}] \
            r_kohm_um [expr {$resistance * $w_um / 1e3}] \
            r_finger_kohm [expr {$resistance / 1e3}] \
            gate_ff_per_um [expr {$gate * 1e15 / $w_um}] \
            diffusion_ff_per_um [expr {$diffusion * 1e15 / $w_um}] \
            width_um $w_um \
            load1_ff [expr {$load1_f * 1e15}] \
            load2_ff [expr {$load2_f * 1e15}]]
    }
}

# figures of every expected device at one corner, and the failures
proc read_corner {folder corner expected} {
    set found [dict create]
    set failures {}
    set log_errors [log_errors_by_device [file join $folder ngspice.out]]
    set path [file join $folder devices.csv]
    if {![file exists $path]} {
        foreach key $expected {
            lappend failures [list $key "no results file"]
        }
        return [list $found $failures]
    }
    lassign [read_results $path] header rows
    foreach name $::columns {
        if {$name ni $header} {
            foreach key $expected {
                lappend failures [list $key "no column $name in [file tail $path]"]
            }
            return [list $found $failures]
        }
    }
    set seen {}
    foreach fields $rows {
        set name [lindex $fields 0]
        set length [lindex $fields [lsearch $header l_um]]
        if {![is_number $length]} {
            lappend failures [list [list $name ?] "incomplete row in [file tail $path]"]
            continue
        }
        set key [list $name [length_key $length]]
        if {$key in $seen} {
            lappend failures [list $key "two rows"]
            continue
        }
        lappend seen $key
        if {$key ni $expected} {
            lappend failures [list $key "not a device of the deck"]
            continue
        }
        if {[llength $fields] != [llength $header]} {
            lappend failures [list $key "incomplete row, [llength $fields] of [llength $header] fields"]
            continue
        }
        set row [dict create]
        foreach column $header value $fields {
            dict set row $column [string trim $value]
        }
        if {[dict get $row corner] ne $corner} {
            lappend failures [list $key "corner [dict get $row corner] in the folder of $corner"]
            continue
        }
        if {[catch {figures $row} result]} {
            lappend failures [list $key $result]
            continue
        }
        dict set found $key $result
    }
    foreach key $expected {
        if {$key ni $seen} {
            lappend failures [list $key "no row"]
        }
    }
    dict for {device messages} $log_errors {
        foreach message $messages {
            if {$device eq "*"} {
                foreach key $expected {
                    lappend failures [list $key $message]
                }
            } else {
                lappend failures [list $device $message]
            }
        }
    }
    foreach failure $failures {
        dict unset found [lindex $failure 0]
    }
    return [list $found $failures]
}

proc corner_title {corner} {
    set titles {tt_025C_0v50 {tt 25 C} ss_n40C_0v50 {ss -40 C}}
    if {[dict exists $titles $corner]} {
        return [dict get $titles $corner]
    }
    return $corner
}

proc write_csv {path rows} {
    set channel [open $path.part w]
    puts $channel "written by make study_devices"
    puts $channel [join $::result_columns ,]
    foreach row $rows {
        puts $channel [join [lmap column $::result_columns {dict get $row $column}] ,]
    }
    close $channel
    file rename -force $path.part $path
}

proc rst_table {title rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    set headings {Device {L (um)} {Bin edge} {On (nA/um)} {Off (pA/um)} {R (kΩ um)} {R, one finger (kΩ)}
        {Gate (fF/um)} {Diffusion (fF/um)}}
    set fields {device l_um bin_edge on_na_per_um off_pa_per_um r_kohm_um r_finger_kohm
        gate_ff_per_um diffusion_ff_per_um}
    set first "   * - "
    foreach heading $headings {
        lappend lines "$first$heading"
        set first "     - "
    }
    foreach row $rows {
        set first "   * - "
        foreach field $fields {
            lappend lines "$first[dict get $row $field]"
            set first "     - "
        }
    }
    return [join $lines \n]
}

proc write_rst {path rows raw corners} {
    set ratios {}
    foreach figures [dict values $raw] {
        set hand [expr {0.72 * $::supply / ([dict get $figures on_na_per_um] * 1e-9) / 1e3}]
        lappend ratios [expr {[dict get $figures r_kohm_um] / $hand}]
    }
    set least [format %.2f [tcl::mathfunc::min {*}$ratios]]
    set most [format %.2f [tcl::mathfunc::max {*}$ratios]]
    set loads [lsort -unique [lmap figures [dict values $raw] {
        list [format %g [dict get $figures load1_ff]] [format %g [dict get $figures load2_ff]]
    }]]
    if {[llength $loads] != 1} {
        error "the loads differ between devices: $loads"
    }
    lassign [lindex $loads 0] load1 load2
    set difference [format %g [expr {$load2 - $load1}]]
    set reason "."
    if {$least > 1} {
        set reason ",\nsince the current falls a little with the drain voltage."
    }

    set text ".. Written by make study_devices.

The figures below are from ``make study_devices``, which runs one ngspice
process at each corner of the study, tt 25 C (section tt, corner
tt_025C_0v50) and ss -40 C (section ss, corner ss_n40C_0v50), with the
kit's combined model library. Each device is a single finger 0.42 um wide at
VDD = $::supply V, and every figure is given per micron of width except the
resistance of the one finger. Figures are rounded to three significant
figures, as in study/results/devices.csv.

The on current is the drain current at Vgs = Vds = VDD, and the off current
the drain current at Vgs = 0 and Vds = VDD, with gmin at 1e-18 S so that the
simulator's own conductance adds nothing that shows. At the device current
bench's 1e-15 S it would add 1.2 fA/um, more than an off nfet_01v8_lvt leaks
at ss -40 C.

The switching resistance R comes from a step response. An ideal step on the
gate lets the n-channel device discharge a load capacitor from VDD, or the
p-channel device charge one from ground, and t50 is the time from the gate's
step to the load's crossing of VDD / 2. The loads are $load1 and $load2 fF,
large against the finger's own drain, and

   R = (t50($load2 fF) - t50($load1 fF)) / (ln 2 × $difference fF)

so that the drain's own capacitance cancels. At 0.5 V every device runs in
weak or moderate inversion, where its drain current falls little as the
drain swings from VDD to VDD / 2. The discharge is then close to one at the
constant current Ion, and R is close to 0.72 × VDD / Ion. The measured R is
$least to $most times that estimate over every device and corner$reason

The gate capacitance is the charge that the gate draws as it is ramped from
0 to VDD with source, drain and body at their rail, over VDD. It holds the
channel and the overlaps. The diffusion capacitance is the charge that the
drain draws as it is ramped from 0 to VDD (n-channel) or from VDD to 0
(p-channel) with the device off, over VDD. It holds the junction and the
gate-to-drain overlap. The drain is drawn as the output drain of
ovel_lv__inv_1: a contacted diffusion 0.28 um long between two gates, shared
by two fingers, so that each finger has ad = 0.0588 um² and pd = 0.70 um
with the gate edge counted, as Magic extracts it. A drain at the end of a
strip, 0.265 um long and not shared, has ad = 0.1113 um² and pd = 1.37 um
and more capacitance than the table gives.

A length marked as a bin edge equals the lmin or lmax of a bin of the model
that holds W = 0.42 um in the kit's model file, read by the make target. On
an edge ngspice takes the upper bin, so a length just below it may give a
different current.
"
    foreach corner $corners {
        set corner_rows [lmap row $rows {
            if {[dict get $row corner] ne $corner} continue
            set row
        }]
        append text "\n" [rst_table "[corner_title $corner] ($corner), make study_devices" $corner_rows] "\n"
    }

    # p-to-n width for equal resistance
    set lines [list ".. list-table:: Width of pfet_01v8_lvt for each micron of nfet_01v8_lvt at L = 0.35 um that gives equal rise and fall resistance, make study_devices" \
        "   :header-rows: 1" "" "   * - pfet_01v8_lvt L (um)"]
    foreach corner $corners {
        lappend lines "     - [corner_title $corner]"
    }
    set lengths [lsort -unique -real [lmap key [dict keys $raw] {
        if {[lindex $key 0] ne "pfet_01v8_lvt"} continue
        lindex $key 1
    }]]
    foreach length $lengths {
        lappend lines "   * - [format %g $length]"
        foreach corner $corners {
            set n [list nfet_01v8_lvt [length_key 0.35] $corner]
            set p [list pfet_01v8_lvt [length_key $length] $corner]
            if {![dict exists $raw $n] || ![dict exists $raw $p]} {
                error "no nfet_01v8_lvt at 0.35 um or pfet_01v8_lvt at $length um, $corner, for the width ratio"
            }
            set ratio [expr {[dict get $raw $p r_kohm_um] / [dict get $raw $n r_kohm_um]}]
            lappend lines "     - [format %.2f $ratio]"
        }
    }
    append text "
Equal rise and fall resistance needs the p-channel width to be the ratio of
the two resistances per micron times the n-channel width. The lecture's
unit inverter is 2:1 (Lecture 28, slide at 00:40).

[join $lines \n]
"

    # the lecture's unit transistor beside one finger of the unit inverter
    set lines [list ".. list-table:: Lecture 28's unit transistor beside one finger of nfet_01v8_lvt at 0.42 / 0.35 um, make study_devices" \
        "   :header-rows: 1" "" "   * - Figure" "     - Lecture 28, slide at 25:56"]
    foreach corner $corners {
        lappend lines "     - [corner_title $corner]"
    }
    set resistances {}
    set capacitances {}
    set products {}
    foreach corner $corners {
        set key [list nfet_01v8_lvt [length_key 0.35] $corner]
        if {![dict exists $raw $key]} {
            error "no nfet_01v8_lvt at 0.35 um, $corner, for the lecture's table"
        }
        set figures [dict get $raw $key]
        set resistance [dict get $figures r_finger_kohm]
        set capacitance [expr {[dict get $figures gate_ff_per_um] * [dict get $figures width_um]}]
        lappend resistances "     - [significant $resistance]"
        lappend capacitances "     - [significant $capacitance]"
        lappend products "     - [significant [expr {$resistance * $capacitance}]]"
    }
    lappend lines "   * - R (kΩ)" "     - 10" {*}$resistances \
        "   * - C of the gate (fF)" "     - 0.1" {*}$capacitances \
        "   * - RC (ps)" "     - 1" {*}$products
    append text "
Design and Analysis of VLSI Subsystems, Lecture 28, slide at 25:56, takes
R = 10 kΩ and C = 0.1 fF for its unit transistor. The table sets them beside
one n-channel finger of ovel_lv__inv_1 as context. They are not pass marks.

[join $lines \n]
"
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

proc report {options results} {
    if {[catch {deck_devices [dict get $options -deck]} expected]} {
        puts stderr "FAILED $expected"
        exit 1
    }
    set corners [dict get $options -corners]

    set bins [dict create]
    set failures {}
    foreach key $expected {
        set device [lindex $key 0]
        if {![dict exists $bins $device]} {
            if {[catch {read_bins [dict get $options -models] $device} result]} {
                lappend failures "$device: $result"
                continue
            }
            dict set bins $device $result
        }
    }

    set rows {}
    set raw [dict create]
    foreach corner $corners {
        lassign [read_corner [file join $results $corner] $corner $expected] found corner_failures
        foreach failure $corner_failures {
            lassign $failure key message
            lassign $key device length
            if {[is_number $length]} {
                set length [format %g $length]
            }
            lappend failures "$device at l = $length um, $corner: $message"
        }
        foreach key $expected {
            if {![dict exists $found $key]} {
                continue
            }
            lassign $key device length
            if {![dict exists $bins $device]} {
                continue
            }
            set figures [dict get $found $key]
            if {[catch {bin_edge [dict get $bins $device] [dict get $figures width_um] $length} edge]} {
                lappend failures "$device at l = [format %g $length] um: $edge"
                continue
            }
            dict set raw [list $device $length $corner] $figures
            set row [dict create device $device l_um [format %g $length] corner $corner bin_edge $edge]
            foreach name [lrange $::result_columns 4 end] {
                dict set row $name [significant [dict get $figures $name]]
            }
            lappend rows $row
        }
    }

    if {[llength $failures]} {
        foreach failure [lsort -unique $failures] {
            puts stderr "FAILED $failure"
        }
        exit 1
    }
    if {[catch {write_rst [dict get $options -rst] $rows $raw $corners} message]} {
        puts stderr "FAILED $message"
        exit 1
    }
    write_csv [dict get $options -csv] $rows
    print_table [concat [list $::result_columns] [lmap row $rows {
        lmap column $::result_columns {dict get $row $column}
    }]]
}

set argv [lassign $argv command]
switch -- $command {
    report {
        set options [dict create]
        while {[string match -* [lindex $argv 0]]} {
            if {[llength $argv] < 2} usage
            set argv [lassign $argv option value]
            if {$option ni {-deck -models -corners -csv -rst}} usage
            dict set options $option $value
        }
        if {[llength $argv] != 1 || [dict size $options] != 5} usage
        report $options [lindex $argv 0]
    }
    edge {
        if {[llength $argv] != 5 || [lindex $argv 0] ne "-models"} usage
        lassign $argv option models device width length
        if {![is_number $width] || ![is_number $length]} usage
        if {[catch {bin_edge [read_bins $models $device] $width $length} edge]} {
            puts stderr "FAILED $device at l = $length um: $edge"
            exit 1
        }
        puts $edge
    }
    default usage
}

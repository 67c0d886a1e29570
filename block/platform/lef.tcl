package require Tcl 8.6

proc stop {message} {
    puts stderr $message
    exit 2
}

proc read_text {path} {
    if {![file readable $path]} {
        stop "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The blocks of a LEF named by their opening keyword, as name and text, read
# line by line up to the END line that repeats the name.
proc blocks {text keyword} {
    set found {}
    set name ""
    foreach line [split $text \n] {
        if {$name eq ""} {
            if {[regexp "^$keyword\\s+(\\S+)\\s*\$" $line -> name]} {
                set block $line\n
            }
        } else {
            append block $line\n
            if {[regexp {^END\s+(\S+)\s*$} $line -> end] && $end eq $name} {
                lappend found $name $block
                set name ""
            }
        }
    }
    if {$name ne ""} {
        lappend found $name ""
    }
    return $found
}

# The kit's technology LEF with the well layers that the VPB and VNB pins
# stand on, and the library's site ahead of the first layer.
proc tech_lef {kit_lef site_lef} {
    set kit [read_text $kit_lef]
    set sites [blocks [read_text $site_lef] SITE]
    if {[llength $sites] != 2} {
        stop "$site_lef: not one SITE block"
    }
    lassign $sites name block
    if {$block eq ""} {
        stop "$site_lef: SITE $name has no END"
    }
    if {![regexp {\n\s*SIZE\s+[0-9.]+\s+BY\s+[0-9.]+\s*;} $block]} {
        stop "$site_lef: SITE $name has no SIZE"
    }
    if {$name in [dict keys [blocks $kit SITE]]} {
        stop "$kit_lef: already has SITE $name"
    }
    set layers [dict keys [blocks $kit LAYER]]
    foreach layer {nwell pwell} {
        if {$layer in $layers} {
            stop "$kit_lef: already has LAYER $layer"
        }
    }
    if {![regexp -indices -line {^LAYER\s+\S+\s*$} $kit first]} {
        stop "$kit_lef: no LAYER"
    }
    if {![regexp -line {^END\s+LIBRARY\s*$} $kit]} {
        stop "$kit_lef: no END LIBRARY"
    }

    set wells ""
    foreach {layer type} {nwell NWELL pwell PWELL} {
        append wells "LAYER $layer\n  TYPE MASTERSLICE ;\n  PROPERTY LEF58_TYPE \"TYPE $type ;\" ;\nEND $layer\n\n"
    }
    set start [lindex $first 0]
    return "[string range $kit 0 $start-1]$block\n$wells[string range $kit $start end]"
}

# One LEF of every cell's MACRO block under a single header.
proc cells_lef {paths} {
    if {[llength $paths] == 0} {
        stop "no cell LEF given"
    }
    set merged "VERSION 5.7 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\n\n"
    set names {}
    foreach path $paths {
        set macros [blocks [read_text $path] MACRO]
        if {[llength $macros] == 0} {
            stop "$path: no MACRO"
        }
        foreach {name block} $macros {
            if {$block eq ""} {
                stop "$path: MACRO $name has no END"
            }
            if {$name in $names} {
                stop "$path: MACRO $name given twice"
            }
            lappend names $name
            append merged $block\n
        }
    }
    append merged "END LIBRARY\n"
    return $merged
}

set arguments [lassign $argv mode]
switch -- $mode {
    tech {
        if {[llength $arguments] != 2} {
            stop "usage: lef.tcl tech KIT_TECH_LEF SITE_LEF"
        }
        puts -nonewline [tech_lef {*}$arguments]
    }
    cells {
        puts -nonewline [cells_lef $arguments]
    }
    default {
        stop "usage: lef.tcl tech KIT_TECH_LEF SITE_LEF | cells CELL_LEF ..."
    }
}

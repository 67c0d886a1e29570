proc read_schematic {path} {
    if {![file exists $path]} {
        stop "no schematic $path"
    }
    set text [string map [list "\n+" " "] [read_text $path]]
    set ports ""
    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set ports [lrange $words 2 end]
        } elseif {[string match m* $first]} {
            if {[llength $words] < 6} {
                stop "$path: device line with fewer than four nodes and a model: $line"
            }
            lassign $words name drain gate source body model
            set parameters [dict create]
            foreach word [lrange $words 6 end] {
                if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    stop "$path: unreadable parameter $word in: $line"
                }
                dict set parameters [string tolower $key] $value
            }
            foreach key {w l} {
                if {![dict exists $parameters $key] || ![is_number [dict get $parameters $key]]} {
                    stop "$path: device $name has no number for [string toupper $key]"
                }
            }
            lappend devices [dict create name $name drain $drain gate $gate source $source \
                body $body model $model parameters $parameters]
        }
    }
    if {$ports eq ""} {
        stop "$path: no .SUBCKT line"
    }
    return [list $ports $devices]
}

proc device_kind {device} {
    set model [dict get $device model]
    if {[string match *nfet* $model]} {
        return n
    }
    if {[string match *pfet* $model]} {
        return p
    }
    stop "device [dict get $device name]: model $model is neither nfet nor pfet"
}

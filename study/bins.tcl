# Lengths and widths compare to a millionth of a micron, well inside the
# kit's 5 nm grid.
set length_tolerance 1e-6

# bins of the kit's model file
# The subcircuit sky130_fd_pr__DEVICE names its model in its M line, and
# each bin of that model is a .model NAME.N card whose continuation lines
# hold lmin, lmax, wmin and wmax in metres.
proc read_bins {path device} {
    if {[catch {read_text $path} text]} {
        error "cannot read the model file $path"
    }
    set lines [split $text \n]
    set model ""
    set inside 0
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+sky130_fd_pr__${device}\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside && [regexp -nocase "^m\\S+\\s+(\\S+\\s+){4}(\\S+)" $line -> nodes model]} {
            break
        }
    }
    if {$model eq ""} {
        error "no subcircuit sky130_fd_pr__$device with a device line in $path"
    }

    set bins {}
    set card ""
    foreach line [concat $lines [list ""]] {
        if {$card ne "" && [string index $line 0] eq "+"} {
            append card " " [string range $line 1 end]
            continue
        }
        if {$card ne ""} {
            set parameters [dict create]
            foreach {match name value} [regexp -all -inline {(\w+)\s*=\s*([^\s]+)} $card] {
                dict set parameters [string tolower $name] $value
            }
            set bin {}
            foreach name {lmin lmax wmin wmax} {
                if {![dict exists $parameters $name] || ![is_number [dict get $parameters $name]]} {
                    error "bin $card_name of $model in $path has no number for $name"
                }
                lappend bin [expr {[dict get $parameters $name] * 1e6}]
            }
            lappend bins $bin
            set card ""
        }
        if {[regexp -nocase "^\\.model\\s+(${model}\\.\\d+)\\s" $line -> card_name]} {
            set card $line
        }
    }
    if {![llength $bins]} {
        error "no bins of $model in $path"
    }
    return $bins
}

# yes when L equals lmin or lmax of a bin that holds W and L
proc bin_edge {bins width length} {
    set tolerance $::length_tolerance
    set held 0
    set edge no
    foreach bin $bins {
        lassign $bin lmin lmax wmin wmax
        if {$width < $wmin - $tolerance || $width > $wmax + $tolerance
                || $length < $lmin - $tolerance || $length > $lmax + $tolerance} {
            continue
        }
        set held 1
        if {abs($length - $lmin) <= $tolerance || abs($length - $lmax) <= $tolerance} {
            set edge yes
        }
    }
    if {!$held} {
        error "no bin holds W = $width um and L = $length um"
    }
    return $edge
}

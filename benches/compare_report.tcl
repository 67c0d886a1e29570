package require Tcl 8.6
source [file join [file dirname [info script]] report.tcl]

# a word as its number and its percent sign, if any
proc number_parts {word} {
    if {[string index $word end] eq "%"} {
        return [list [string range $word 0 end-1] %]
    }
    list $word ""
}

proc is_garbled {word} {
    lassign [number_parts $word] number
    expr {[regexp {^[-+]?\.?[0-9]} $number] && ![is_number $number]}
}

# the digits of a number as one integer, and the power of ten of its last digit
proc scaled {number} {
    regexp {^([-+]?)([0-9]*)\.?([0-9]*)(?:[eE]([-+]?[0-9]+))?$} $number -> sign whole fraction exponent
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        set digits 0
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    list [expr {$sign eq "-" ? -$digits : $digits}] [expr {[scan $exponent %d] - [string length $fraction]}]
}

# The fresh number may differ by one unit of the last digit of the committed
# one. The difference is taken on integers, because in floating point
# 8.71 - 8.70 comes out a little above 0.01 and would fail.
proc within_last_digit {committed fresh} {
    lassign [scaled $committed] committed_digits committed_power
    lassign [scaled $fresh] fresh_digits fresh_power
    set power [expr {min($committed_power, $fresh_power)}]
    set difference [expr {$committed_digits * 10 ** ($committed_power - $power)
        - $fresh_digits * 10 ** ($fresh_power - $power)}]
    expr {abs($difference) <= 10 ** ($committed_power - $power)}
}

proc same_word {committed fresh} {
    lassign [number_parts $committed] committed_number committed_percent
    lassign [number_parts $fresh] fresh_number fresh_percent
    if {[is_number $committed_number] && [is_number $fresh_number] && $committed_percent eq $fresh_percent} {
        return [within_last_digit $committed_number $fresh_number]
    }
    expr {$committed eq $fresh}
}

proc read_lines {path} {
    set text [read_text $path]
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    split $text \n
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh compare_report.tcl COMMITTED FRESH"
    exit 2
}
lassign $argv committed fresh

foreach {path kind} [list $committed committed $fresh fresh] {
    if {![file isfile $path]} {
        puts "$path: no $kind report"
        exit 2
    }
}
set committed_lines [read_lines $committed]
set fresh_lines [read_lines $fresh]

# garbled numbers in either report
set differences {}
foreach path [list $committed $fresh] lines [list $committed_lines $fresh_lines] {
    set number 0
    foreach line $lines {
        incr number
        foreach word [regexp -all -inline {\S+} $line] {
            if {[is_garbled $word]} {
                lappend differences "$path:$number: garbled number $word"
            }
        }
    }
}

# line by line
set count [expr {min([llength $committed_lines], [llength $fresh_lines])}]
for {set index 0} {$index < $count} {incr index} {
    set number [expr {$index + 1}]
    set place "$committed:$number against $fresh:$number"
    set committed_words [regexp -all -inline {\S+} [lindex $committed_lines $index]]
    set fresh_words [regexp -all -inline {\S+} [lindex $fresh_lines $index]]
    if {[llength $committed_words] != [llength $fresh_words]} {
        lappend differences "$place: [llength $committed_words] words and [llength $fresh_words] words"
        continue
    }
    foreach committed_word $committed_words fresh_word $fresh_words {
        if {[is_garbled $committed_word] || [is_garbled $fresh_word]} {
            continue
        }
        if {![same_word $committed_word $fresh_word]} {
            lappend differences "$place: $committed_word and $fresh_word differ past the last printed digit"
        }
    }
}

# lines that one report lacks
foreach {path lines other} [list $committed $committed_lines $fresh $fresh $fresh_lines $committed] {
    if {[llength $lines] > $count} {
        lappend differences "$path:[expr {$count + 1}]: a line past the end of $other,\
            which has $count lines"
    }
}

foreach message $differences {
    puts $message
}
if {[llength $differences] == 1} {
    puts "$committed: 1 difference from $fresh"
    exit 1
} elseif {[llength $differences] > 1} {
    puts "$committed: [llength $differences] differences from $fresh"
    exit 1
}
puts "$committed: equal to $fresh within the last printed digit"

set pullup_length 0.45
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] inverter_one_pullup.tcl]

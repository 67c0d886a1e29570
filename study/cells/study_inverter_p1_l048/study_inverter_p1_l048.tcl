set pullup_length 0.48
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] inverter_one_pullup.tcl]

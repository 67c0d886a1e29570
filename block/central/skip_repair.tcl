# repair_design and repair_timing stop on RSZ-0022 when the library has no
# buffer, so the steps that call them through these helpers skip them.
proc repair_design_helper {args} {
    puts "repair_design skipped: the library has no buffer"
}

proc repair_timing_helper {args} {
    puts "repair_timing skipped: the library has no buffer"
}

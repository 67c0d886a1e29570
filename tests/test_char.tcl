source [file join [file dirname [info script]] .. char char.tcl]

# Turn the characteriser's stop into an error that a case can catch.
proc stop {message} {
    error $message
}

proc check {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $name"
        puts "  error: $result"
    } elseif {$result ne $expected} {
        puts "FAIL $name"
        puts "  got $result, expected $expected"
    } else {
        puts "PASS $name"
    }
}

proc refused {name script pattern} {
    if {[catch {uplevel 1 $script} result] && [string match $pattern $result]} {
        puts "PASS $name"
    } else {
        puts "FAIL $name"
        puts "  got $result"
    }
}

# slowest side state, unequal delays in both orders
set fast {delay {1 5} transition {10 50} energy {100 500}}
set slow {delay {2 4} transition {20 40} energy {200 400}}
check char/slowest_delay [list dict get [slowest [dict create 00 $fast 01 $slow]] delay] {2 5}
check char/slowest_delay_reversed [list dict get [slowest [dict create 01 $slow 00 $fast]] delay] {2 5}
check char/slowest_state [list dict get [slowest [dict create 00 $fast 01 $slow]] state] {01 00}
check char/slowest_state_reversed [list dict get [slowest [dict create 01 $slow 00 $fast]] state] {01 00}
check char/slowest_carries_transition [list dict get [slowest [dict create 00 $fast 01 $slow]] transition] {20 50}
check char/slowest_carries_energy [list dict get [slowest [dict create 01 $slow 00 $fast]] energy] {200 500}

# index size and order
check char/index_at_limit {check_index slew {1 2 3 4 5 6 7}} ""
refused char/index_past_limit {check_index slew {1 2 3 4 5 6 7 8}} "slew index has 8 values, and the tables take 7"
refused char/index_short {check_index load {1 2 3 4 5 6}} "load index has 6 values, and the tables take 7"
refused char/index_not_rising {check_index slew {1 2 3 3 5 6 7}} "slew index * does not rise from above zero"
refused char/index_garbled {check_index slew {1 2 3 x 5 6 7}} "slew index * does not rise from above zero"

# index from the FO4 run
check char/index_values {dict get [index_values 20 0.004] slews} {5 10 20 40 80 160 320}
check char/index_loads {dict get [index_values 20 0.004] loads} {0.002 0.004 0.008 0.016 0.032 0.064 0.13}
refused char/index_from_nothing {index_values 0 0.004} "the FO4 run gives delay 0 *"

# kit
refused char/kit_nokit {model_library nokit /opt/pdk} "kit nokit: the characteriser has models only for sky130"
refused char/kit_without_root {model_library sky130 ""} "PDK_ROOT is not set"

# arcs and their conditions
set aoi21 {kind logic width 4.32 inputs {A1 A2 B1} outputs {Y} function {Y {!((A1&A2)|B1)}} ports {A1 A2 B1 VGND VNB VPB VPWR Y}}
check char/arcs_aoi21 {dict keys [arcs $aoi21]} {A1_10 A2_10 B1_00 B1_01 B1_10}
check char/arcs_sense {dict get [arcs $aoi21] B1_01 outputs} {Y negative_unate}
check char/when_text {when_text $aoi21 B1 01} {!A1&A2}
check char/sdf_cond_text {sdf_cond_text $aoi21 B1 01} {A1 == 1'b0 && A2 == 1'b1}
set and2 {kind logic width 1 inputs {A B} outputs {X} function {X {A&B}} ports {A B VGND VNB VPB VPWR X}}
check char/arcs_positive {dict get [arcs $and2] A_1 outputs} {X positive_unate}

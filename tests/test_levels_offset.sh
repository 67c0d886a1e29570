#!/bin/bash
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/levels_offset
models=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
failed=0

check() {
    local name=$1
    shift
    if "$@"; then
        echo "PASS $name"
    else
        echo "FAIL $name"
        failed=1
    fi
}

# run the report on one case and match its exit status and one line of output
expect() {
    local name=$1 status=$2 pattern=$3 output actual
    shift 3
    output=$(tclsh "$root/benches/levels.tcl" report -cells "$cases/cells" -limits "$root/signoff/ovel_lv.limits.toml" \
        -netlist "$cases/cells.spice" -offset 3 -sections fs -temperatures 100 "$@" 2>&1)
    actual=$?
    check "$name" eval '[ "$actual" -eq "$status" ] && grep -Eq -- "$pattern" <<<"$output"'
}

# write the deck of the case cells with further options
deck() {
    tclsh "$root/benches/levels.tcl" deck -cells "$cases/cells" -limits "$root/signoff/ovel_lv.limits.toml" \
        -models "$models" -section fs -temperatures 100 "$@" 2>&1
}

# a deck that stops with a message matching PATTERN
stops() {
    local pattern=$1 output
    shift
    output=$(deck "$@")
    [ $? -ne 0 ] && grep -Eq -- "$pattern" <<<"$output"
}

# the source value in the copy of CELL with DEVICE shifted
offset_volts() {
    awk -v copy="$1__offset_$2" '
        tolower($1) == ".subckt" && $2 == copy {inside = 1}
        inside && $1 == "voffset" {print $4; exit}
        tolower($1) == ".ends" {inside = 0}' <<<"$3"
}

# within 0.05 mV of the hand value
near() {
    awk -v value="$1" -v hand="$2" 'BEGIN {exit !(value != "" && (value - hand) ^ 2 <= 0.00005 ^ 2)}'
}

# offset against the hand calculation
# 3 x 5.456 mV um / sqrt(0.42 x 0.35) = 42.691 mV up on an nfet,
# the same over sqrt(2) = 30.187 mV for m = 2, and
# 3 x 10.89 mV um / sqrt(0.42 x 0.45) = 75.148 mV down on a pfet.
text=$(deck -netlist "$cases/cells.spice" -offset 3)
check levels_offset/nfet_hand near "$(offset_volts ovel_lv__inv_1 xmn0 "$text")" 0.042691
check levels_offset/nfet_m2_hand near "$(offset_volts ovel_lv__inv_1 xmn1 "$text")" 0.030187
check levels_offset/pfet_hand near "$(offset_volts ovel_lv__inv_1 xmp0 "$text")" -0.075148
check levels_offset/shifted_gate grep -qx 'XMP0 Y offset_gate VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.45 M=1' \
    <<<"$text"
check levels_offset/offset_file grep -qxF '  echo "ovel_lv__inv_1,1,y,xmp0,3,$temperature,$&voltage,0" >> levels_offset.csv' \
    <<<"$text"

# only the devices that are off in each state, with the inner node's level
# taken from the netlist
instances=$(grep -o '^x_\S*' <<<"$text" | sort | tr '\n' ' ')
expected="x_ovel_lv__buf_2_0 x_ovel_lv__buf_2_0_X0 x_ovel_lv__buf_2_0_X3 \
x_ovel_lv__buf_2_1 x_ovel_lv__buf_2_1_X1 x_ovel_lv__buf_2_1_X2 \
x_ovel_lv__inv_1_0 x_ovel_lv__inv_1_0_XMN0 x_ovel_lv__inv_1_0_XMN1 x_ovel_lv__inv_1_1 x_ovel_lv__inv_1_1_XMP0 "
check levels_offset/off_devices [ "$instances" = "$expected" ]
check levels_offset/inner_node_probe grep -qxF '  let voltage = v(x_ovel_lv__buf_2_1_x2.inner)' <<<"$text"
check levels_offset/inner_node_level grep -qxF '  echo "ovel_lv__buf_2,1,inner,x2,3,$temperature,$&voltage,0" >> levels_offset.csv' \
    <<<"$text"
check levels_offset/inner_node_nominal grep -qxF '  echo "ovel_lv__buf_2,0,inner,$temperature,$&voltage,1" >> levels.csv' \
    <<<"$text"
check levels_offset/inner_node_floating stops '^ovel_lv__buf_2: node inner has no driven level in state A:0$' \
    -netlist "$cases/floating_inner.spice" -offset 3
check levels_offset/inner_node_fighting stops '^ovel_lv__buf_2: node inner is driven to both rails in state A:1$' \
    -netlist "$cases/fighting_inner.spice" -offset 3

# no offset by default
plain=$(deck -netlist "$cases/cells.spice")
check levels_offset/none_by_default eval '[ "$plain" = "$(deck -netlist "$cases/cells.spice" -offset 0)" ] \
    && ! grep -Eq "voffset|levels_offset\.csv" <<<"$plain" && grep -q "^x_ovel_lv__inv_1_1 " <<<"$plain"'

# decks that must stop
check levels_offset/no_width stops '^ovel_lv__inv_1: device XMP0 has no W$' -netlist "$cases/no_width.spice" -offset 3
check levels_offset/unknown_model stops '^ovel_lv__inv_1: device XMN0 is a sky130_fd_pr__nfet_01v8, a model that' \
    -netlist "$cases/unknown_model.spice" -offset 3
check levels_offset/kit_without_figure stops 'has no sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt' \
    -netlist "$cases/cells.spice" -offset 3 -mismatch "$cases/kit_without_pfet.spice"
check levels_offset/no_kit_file stops '^no kit file ' -netlist "$cases/cells.spice" -offset 3 -mismatch "$cases/nokit.spice"

# report
expect levels_offset/below_bound 0 '^worst_mismatch_pct = 9\.900$' -judge /dev/null "$cases/below_bound"
expect levels_offset/nominal_beside 0 '^worst_pct = 0\.800$' -judge /dev/null "$cases/below_bound"
expect levels_offset/above_bound 1 '^ovel_lv__inv_1 +fs +100 +Y +A:1 +XMP0 +0 +0\.0505 +10\.100 +past the bound$' \
    -judge /dev/null "$cases/above_bound"
expect levels_offset/above_bound_unjudged 0 '^worst_mismatch_pct = 10\.100$' "$cases/above_bound"

expect levels_offset/unequal_device 0 '^worst with the offset: ovel_lv__inv_1 at fs 100 C, state A:0, node Y, device XMN0$' \
    "$cases/unequal"
expect levels_offset/unequal_device_reversed 0 \
    '^worst with the offset: ovel_lv__inv_1 at fs 100 C, state A:0, node Y, device XMN1$' "$cases/unequal_reversed"
expect levels_offset/unequal_worst 0 '^worst_mismatch_pct = 6\.000$' "$cases/unequal"
expect levels_offset/unequal_worst_reversed 0 '^worst_mismatch_pct = 6\.000$' "$cases/unequal_reversed"

expect levels_offset/listed_miss 0 '^ovel_lv__inv_1 +fs +100 .* XMP0 .* +past the bound, listed in signoff/pending$' \
    -judge "$cases/pending" "$cases/above_bound"
expect levels_offset/listed_but_passes 1 '^ovel_lv__inv_1 +fs +100 .* XMP0 .* +pass, but listed in signoff/pending$' \
    -judge "$cases/pending" "$cases/below_bound"

expect levels_offset/missing_file 1 '^ovel_lv__inv_1 +fs +100 +Y +(- +){5}no offset file$' "$cases/missing_offset_file"
expect levels_offset/missing_device 1 '^ovel_lv__inv_1 +fs +100 +Y +(- +){5}missing state A:0, device XMN1$' \
    "$cases/missing_device"
expect levels_offset/garbled_number 1 \
    '^ovel_lv__inv_1 +fs +100 +Y +(- +){5}not a number in state A:1, device XMP0: 0\.0\.5e-1$' "$cases/garbled_number"
expect levels_offset/wrong_sigmas 1 '^results: fs: levels_offset.csv line 10 has an offset of 2 sigma, not 3: ' \
    "$cases/wrong_sigmas"
expect levels_offset/ngspice_error 1 '^ovel_lv__inv_1 +fs +100 +Y +(- +){5}ngspice error$' "$cases/ngspice_error"
expect levels_offset/failure_gives_no_worst 1 '^worst_pct and worst_mismatch_pct not given, since 1 of 6 points failed$' \
    "$cases/garbled_number"
# an inner node past the bound or at the wrong rail fails while the output passes
expect levels_offset/inner_past_bound 1 '^ovel_lv__buf_2 +fs +100 +inner +A:1 +0 +0\.0505 +10\.100 +past the bound$' \
    -judge /dev/null "$cases/inner_past_bound"
expect levels_offset/inner_past_bound_output 1 '^ovel_lv__buf_2 +fs +100 +X +A:0 +0 +0\.002 +0\.400 +pass$' \
    -judge /dev/null "$cases/inner_past_bound"
expect levels_offset/inner_past_bound_offset 1 '^ovel_lv__buf_2 +fs +100 +inner +A:1 +X1 +0 +0\.0505 +10\.100 +past the bound$' \
    -judge /dev/null "$cases/inner_past_bound"
expect levels_offset/inner_past_bound_offset_output 1 '^ovel_lv__buf_2 +fs +100 +X +A:0 +X3 +0 +0\.015 +3\.000 +pass$' \
    -judge /dev/null "$cases/inner_past_bound"
expect levels_offset/inner_worst 0 '^worst: ovel_lv__buf_2 at fs 100 C, state A:1, node inner$' "$cases/inner_past_bound"
expect levels_offset/inner_passes 0 '^ovel_lv__buf_2 +fs +100 +inner +A:1 +X1 +0 +0\.02 +4\.000 +pass$' \
    -judge /dev/null "$cases/below_bound"
expect levels_offset/inner_wrong_level 1 \
    '^ovel_lv__buf_2 +fs +100 +inner +(- +){4}level 1 in state A:1, where the netlist gives 0$' "$cases/inner_wrong_level"

expect levels_offset/needs_netlist 2 'needs the -netlist' -netlist "" "$cases/below_bound"

exit $failed

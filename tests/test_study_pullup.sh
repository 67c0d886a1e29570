#!/bin/bash
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/study_pullup
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

result() {
    if [ "$2" = yes ]; then
        echo "PASS $1"
    else
        echo "FAIL $1"
        failed=1
    fi
}

# pick the rule's length from one variants file and one figures file
pick() {
    local variants=$1 figures=$2
    shift 2
    rm -f "$work/levels.csv" "$work/rule.csv" "$work/rule.rst"
    tclsh "$root/study/pullup.tcl" pick -variants "$variants" -figures "$figures" \
        -levels_out "$work/levels.csv" -rule_out "$work/rule.csv" -models "$root/tests/cases/study_devices/models.spice" -bound 10 "$@" > "$work/output" 2>&1
}

expect_rule() {
    local name=$1 variants=$2 figures=$3 length=$4 drawn=$5 against=$6
    pick "$cases/$variants" "$cases/$figures"
    if [ $? -eq 0 ] && grep -q "^inverter,Y,schematic,-,0,$length,$drawn,$against," "$work/rule.csv"; then
        result "$name" yes
    else
        result "$name" no
    fi
}

expect_failure() {
    local name=$1 variants=$2 figures=$3 pattern=$4
    pick "$cases/$variants" "$cases/$figures"
    if [ $? -ne 0 ] && grep -Eq -- "$pattern" "$work/output" && [ ! -e "$work/rule.csv" ]; then
        result "$name" yes
    else
        result "$name" no
    fi
}

expect_rule study_pullup/both_pass variants.csv both_pass.csv 0.48 0.48 'as drawn'
expect_rule study_pullup/both_pass_reversed variants_reversed.csv both_pass.csv 0.48 0.48 'as drawn'
expect_rule study_pullup/shorter_fails variants.csv shorter_fails.csv 0.52 0.48 'longer than drawn'
expect_rule study_pullup/shorter_fails_reversed variants_reversed.csv shorter_fails.csv 0.52 0.48 'longer than drawn'
expect_rule study_pullup/at_bound variants.csv at_bound.csv 0.48 0.48 'as drawn'
expect_rule study_pullup/at_bound_reversed variants_reversed.csv at_bound.csv 0.48 0.48 'as drawn'
expect_rule study_pullup/none_pass variants.csv none_pass.csv none 0.48 -
expect_rule study_pullup/shorter_than_drawn drawn_longer.csv both_pass.csv 0.48 0.52 'shorter than drawn'
expect_rule study_pullup/shorter_than_drawn_by_one_grid_step drawn_one_step_longer.csv both_pass.csv 0.48 0.485 'shorter than drawn'
expect_rule study_pullup/as_drawn_longer drawn_longer.csv shorter_fails.csv 0.52 0.52 'as drawn'
expect_failure study_pullup/garbled variants.csv garbled.csv 'mismatch_pct of inverter__y__pullup480 is not a number: 6\.2\.1'
expect_failure study_pullup/missing_variant variants.csv short_row.csv 'has no row for inverter__y__pullup520'
expect_failure study_pullup/missing_file variants.csv absent.csv 'no file .*absent\.csv'
expect_failure study_pullup/missing_variants_file absent.csv both_pass.csv 'no file .*absent\.csv'
expect_failure study_pullup/garbled_drawn drawn_garbled.csv both_pass.csv 'drawn_pullup_l_um of inverter__y__pullup480 is not a number: 0\.4x8'
expect_failure study_pullup/drawn_differs drawn_differs.csv both_pass.csv 'stage Y of inverter has the drawn lengths 0\.48 and 0\.52'

# The bin edge at 0.50 passes its level and is still skipped, by the
# bins of a case model file whose pfet_01v8_lvt bins meet at 0.5 um.
pick "$cases/variants.csv" "$cases/both_pass.csv"
result study_pullup/edge_marked "$(grep -qx 'inverter,Y,-,0,0.50,yes,1.80,5.10,yes,fs 100 C' "$work/levels.csv" && echo yes)"

# chains of the drawn nand3 and aoi21, one dropped
tclsh "$root/study/pullup.tcl" variants -cells "$cases/stack/cells" -out "$work/variants" -lengths 0.65 > "$work/output" 2>&1
two=$work/variants/cells/stack3__y__series500_chains2__pullup650/stack3__y__series500_chains2__pullup650.cdl
result study_pullup/chains "$(grep -q '^stack3__y__series500_chains2__pullup650,stack3,Y,0.5,2,0.42,0.65,0.60$' "$work/variants/variants.csv" &&
    [ "$(grep -c nfet "$two")" -eq 6 ] && [ "$(grep -c 'nfet.* L=0.5 ' "$two")" -eq 6 ] &&
    [ "$(grep -c 'pfet.* L=0.65 ' "$two")" -eq 3 ] && echo yes)"
one=$work/variants/cells/andor21__y__series500_chains1__pullup650/andor21__y__series500_chains1__pullup650.cdl
result study_pullup/chains_beside_a_single_device "$(grep -q '^andor21__y__pullup650,andor21,Y,0.35,2,0.42,0.65,0.60$' "$work/variants/variants.csv" &&
    [ "$(grep -c nfet "$one")" -eq 3 ] && grep -q '^MN4 Y B1 VGND .* L=0.35 ' "$one" &&
    [ "$(grep -c 'nfet.* L=0.5 ' "$one")" -eq 2 ] && [ "$(grep -c 'pfet.* L=0.65 ' "$one")" -eq 4 ] && echo yes)"

tclsh "$root/study/pullup.tcl" variants -cells "$cases/no_length" -out "$work/no_length" -lengths 0.65 > "$work/output" 2>&1
status=$?
result study_pullup/device_without_length "$([ $status -ne 0 ] && grep -q 'device MN0 has no number for L' "$work/output" && echo yes)"

# two stages, each at its own length with the other as drawn
tclsh "$root/study/pullup.tcl" variants -cells "$cases/two_stage/cells" -out "$work/two_stage" -lengths "0.48 0.52" > "$work/output" 2>&1
status=$?
first=$work/two_stage/cells/buffer__a_n__pullup520/buffer__a_n__pullup520.cdl
second=$work/two_stage/cells/buffer__x__pullup520/buffer__x__pullup520.cdl
result study_pullup/two_stages "$([ $status -eq 0 ] && [ "$(grep -c ,buffer, "$work/two_stage/variants.csv")" -eq 4 ] &&
    grep -qx 'buffer__a_n__pullup480,buffer,A_N,-,0,0.42,0.48,0.48' "$work/two_stage/variants.csv" &&
    grep -qx 'buffer__x__pullup520,buffer,X,-,0,0.42,0.52,0.45' "$work/two_stage/variants.csv" && echo yes)"
result study_pullup/two_stages_no_chains "$(! grep -q __series "$work/two_stage/variants.csv" &&
    ! grep -q 'nfet.* L=0.5 ' "$first" "$second" && echo yes)"
result study_pullup/two_stages_one_changed "$(grep -q '^MP0 A_N A VPWR .* L=0.52 ' "$first" &&
    [ "$(grep -c '^MP[12] X A_N VPWR .* L=0.45 ' "$first")" -eq 2 ] &&
    grep -q '^MP0 A_N A VPWR .* L=0.48 ' "$second" &&
    [ "$(grep -c '^MP[12] X A_N VPWR .* L=0.52 ' "$second")" -eq 2 ] && echo yes)"

tclsh "$root/study/pullup.tcl" drawn -cells "$cases/two_stage/cells" -out "$work/two_stage_drawn" > "$work/output" 2>&1
status=$?
result study_pullup/two_stages_drawn "$([ $status -eq 0 ] && [ "$(wc -l < "$work/two_stage_drawn/variants.csv")" -eq 3 ] &&
    grep -qx 'buffer,buffer,A_N,-,0,0.42,0.48,0.48' "$work/two_stage_drawn/variants.csv" &&
    grep -qx 'buffer,buffer,X,-,0,0.42,0.45,0.45' "$work/two_stage_drawn/variants.csv" && echo yes)"

pick "$work/two_stage/variants.csv" "$cases/two_stage/figures.csv" -drawn_variants "$work/two_stage_drawn/variants.csv" \
    -drawn_figures "$cases/two_stage/drawn_figures.csv" -rst "$work/rule.rst"
status=$?
result study_pullup/two_stages_rule "$([ $status -eq 0 ] &&
    grep -qx 'buffer,A_N,schematic,-,0,0.48,0.48,as drawn,2.00,6.00,yes' "$work/rule.csv" &&
    grep -qx 'buffer,X,schematic,-,0,0.52,0.45,longer than drawn,3.00,7.00,yes' "$work/rule.csv" &&
    grep -qx 'buffer,A_N,extracted,-,0,0.48,0.48,-,5.00,12.50,no' "$work/rule.csv" &&
    grep -qx 'buffer,X,extracted,-,0,0.45,0.45,-,5.00,12.50,no' "$work/rule.csv" &&
    grep -qx '     - longer than drawn' "$work/rule.rst" && echo yes)"

# stages with no output, or with two
tclsh "$root/study/pullup.tcl" variants -cells "$cases/no_output" -out "$work/no_output" -lengths 0.48 > "$work/output" 2>&1
status=$?
result study_pullup/stage_without_output "$([ $status -ne 0 ] && [ ! -e "$work/no_output/variants.csv" ] &&
    grep -q '^open_drain: the stage of MN1 has no node that both an n-channel and a p-channel device touch$' "$work/output" && echo yes)"
tclsh "$root/study/pullup.tcl" variants -cells "$cases/two_outputs" -out "$work/two_outputs" -lengths 0.48 > "$work/output" 2>&1
status=$?
result study_pullup/stage_with_two_outputs "$([ $status -ne 0 ] && [ ! -e "$work/two_outputs/variants.csv" ] &&
    grep -q '^pass_gate: the stage of MN0, MP0, MN1, MP1 has 2 nodes .* (Y, Z)' "$work/output" && echo yes)"
tclsh "$root/study/pullup.tcl" drawn -cells "$cases/two_outputs" -out "$work/two_outputs_drawn" > "$work/output" 2>&1
status=$?
result study_pullup/drawn_stage_with_two_outputs "$([ $status -ne 0 ] && [ ! -e "$work/two_outputs_drawn/variants.csv" ] &&
    grep -q '^pass_gate: the stage of .* has 2 nodes' "$work/output" && echo yes)"

# one variant's figures from a levels case, and none from a broken one
collect() {
    rm -rf "$work/collect"
    mkdir -p "$work/collect/cells"
    cp -r "$root/tests/cases/levels_offset/cells/ovel_lv__inv_1" "$work/collect/cells/"
    printf '%s\n' variant,cell,stage,series_l_um,chains,pullup_w_um,pullup_l_um,drawn_pullup_l_um \
        ovel_lv__inv_1,ovel_lv__inv_1,Y,-,0,0.42,0.45,0.45 > "$work/collect/variants.csv"
    if [ "$2" = two_rows ]; then
        echo ovel_lv__inv_1,ovel_lv__inv_1,Z,-,0,0.42,0.48,0.48 >> "$work/collect/variants.csv"
    fi
    tclsh "$root/study/pullup.tcl" collect -out "$work/collect" -results "$root/tests/cases/levels_offset/$1" \
        -netlist "$root/tests/cases/levels_offset/cells.spice" -sections fs -temperatures 100 -offset 3 \
        -figures "$work/collect/figures.csv" > "$work/output" 2>&1
}

collect below_bound
result study_pullup/collect "$([ $? -eq 0 ] && grep -q '^ovel_lv__inv_1,0\.800,9\.900,' "$work/collect/figures.csv" && echo yes)"
collect below_bound two_rows
result study_pullup/collect_one_report_a_cell "$([ $? -eq 0 ] && [ "$(wc -l < "$work/collect/figures.csv")" -eq 2 ] &&
    grep -q '^ovel_lv__inv_1,0\.800,9\.900,' "$work/collect/figures.csv" && echo yes)"
collect missing_offset_file
status=$?
result study_pullup/collect_missing_file "$([ $status -ne 0 ] && [ ! -e "$work/collect/figures.csv" ] &&
    grep -q '1 of 1 variants have no figures' "$work/output" && echo yes)"
collect garbled_number
status=$?
result study_pullup/collect_garbled "$([ $status -ne 0 ] && [ ! -e "$work/collect/figures.csv" ] && echo yes)"

exit $failed

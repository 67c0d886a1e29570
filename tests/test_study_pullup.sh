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
    rm -f "$work/levels.csv" "$work/rule.csv"
    tclsh "$root/study/pullup.tcl" pick -variants "$cases/$variants" -figures "$cases/$figures" \
        -levels_out "$work/levels.csv" -rule_out "$work/rule.csv" -models "$root/tests/cases/study_devices/models.spice" -bound 10 "$@" > "$work/output" 2>&1
}

expect_rule() {
    local name=$1 variants=$2 figures=$3 length=$4
    pick "$variants" "$figures"
    if [ $? -eq 0 ] && grep -q "^inverter,schematic,-,0,$length," "$work/rule.csv"; then
        result "$name" yes
    else
        result "$name" no
    fi
}

expect_failure() {
    local name=$1 variants=$2 figures=$3 pattern=$4
    pick "$variants" "$figures"
    if [ $? -ne 0 ] && grep -Eq -- "$pattern" "$work/output" && [ ! -e "$work/rule.csv" ]; then
        result "$name" yes
    else
        result "$name" no
    fi
}

expect_rule study_pullup/both_pass variants.csv both_pass.csv 0.48
expect_rule study_pullup/both_pass_reversed variants_reversed.csv both_pass.csv 0.48
expect_rule study_pullup/shorter_fails variants.csv shorter_fails.csv 0.52
expect_rule study_pullup/shorter_fails_reversed variants_reversed.csv shorter_fails.csv 0.52
expect_rule study_pullup/at_bound variants.csv at_bound.csv 0.48
expect_rule study_pullup/at_bound_reversed variants_reversed.csv at_bound.csv 0.48
expect_rule study_pullup/none_pass variants.csv none_pass.csv none
expect_failure study_pullup/garbled variants.csv garbled.csv 'mismatch_pct of inverter__pullup480 is not a number: 6\.2\.1'
expect_failure study_pullup/missing_variant variants.csv short_row.csv 'has no row for inverter__pullup520'
expect_failure study_pullup/missing_file variants.csv absent.csv 'no file .*absent\.csv'

# The bin edge at 0.50 passes its level and is still skipped, by the
# bins of a case model file whose pfet_01v8_lvt bins meet at 0.5 um.
pick variants.csv both_pass.csv
result study_pullup/edge_marked "$(grep -qx 'inverter,-,0,0.50,yes,1.80,5.10,yes,fs 100 C' "$work/levels.csv" && echo yes)"

# chains of the drawn nand3, one dropped
tclsh "$root/study/pullup.tcl" variants -cells "$cases/stack/cells" -out "$work/variants" -lengths 0.65 > "$work/output" 2>&1
two=$work/variants/cells/stack3__series500_chains2__pullup650/stack3__series500_chains2__pullup650.cdl
result study_pullup/chains "$(grep -q '^stack3__series500_chains2__pullup650,stack3,0.5,2,0.42,0.65$' "$work/variants/variants.csv" &&
    [ "$(grep -c nfet "$two")" -eq 6 ] && [ "$(grep -c 'nfet.* L=0.5 ' "$two")" -eq 6 ] &&
    [ "$(grep -c 'pfet.* L=0.65 ' "$two")" -eq 3 ] && echo yes)"

tclsh "$root/study/pullup.tcl" variants -cells "$cases/no_length" -out "$work/no_length" -lengths 0.65 > "$work/output" 2>&1
status=$?
result study_pullup/device_without_length "$([ $status -ne 0 ] && grep -q 'device MN0 has no number for L' "$work/output" && echo yes)"

# one variant's figures from a levels case, and none from a broken one
collect() {
    rm -rf "$work/collect"
    mkdir -p "$work/collect/cells"
    cp -r "$root/tests/cases/levels_offset/cells/ovel_lv__inv_1" "$work/collect/cells/"
    printf 'variant,cell,series_l_um,chains,pullup_w_um,pullup_l_um\novel_lv__inv_1,ovel_lv__inv_1,-,0,0.42,0.45\n' \
        > "$work/collect/variants.csv"
    tclsh "$root/study/pullup.tcl" collect -out "$work/collect" -results "$root/tests/cases/levels_offset/$1" \
        -netlist "$root/tests/cases/levels_offset/cells.spice" -sections fs -temperatures 100 -offset 3 \
        -figures "$work/collect/figures.csv" > "$work/output" 2>&1
}

collect below_bound
result study_pullup/collect "$([ $? -eq 0 ] && grep -q '^ovel_lv__inv_1,0\.800,9\.900,' "$work/collect/figures.csv" && echo yes)"
collect missing_offset_file
status=$?
result study_pullup/collect_missing_file "$([ $status -ne 0 ] && [ ! -e "$work/collect/figures.csv" ] &&
    grep -q '1 of 1 variants have no figures' "$work/output" && echo yes)"
collect garbled_number
status=$?
result study_pullup/collect_garbled "$([ $status -ne 0 ] && [ ! -e "$work/collect/figures.csv" ] && echo yes)"

exit $failed

#!/bin/bash
cd "$(dirname "$0")/.."
name=levels/nand3_against_review_probe
folder=build/check/levels_nand3

# The review's probe of a NAND3 with three 0.42 / 0.65 um pull-ups and three
# chains of 0.42 / 0.35 um series devices, fs 100 C with no mismatch, in the
# architecture's table of section Pull-up length per cell: 4.7% of 0.5 V.
# Three percent still fails a factor of two or a level from the wrong rail.
reference=0.0235
tolerance=0.03

fail() {
    echo "$name: $1"
    echo "FAIL $name"
    exit 1
}

# fs section of the schematic bench, through its own rule
rm -rf "$folder" && mkdir -p "$folder"
tclsh benches/levels.tcl schematic > "$folder/schematic.spice" || fail "no schematic netlist"
make -s --no-print-directory "$folder/fs/levels.csv" LEVELS_NETLIST="$folder/schematic.spice" LEVELS_DIR="$folder" \
    || fail "make failed"
[ -f "$folder/fs/levels.csv" ] || fail "no results in $folder/fs"
errors=$(printf 'source benches/report.tcl\nputs [join [log_errors {%s}] \\n]\n' "$folder/fs/ngspice.out" | tclsh)
[ -z "$errors" ] || fail "ngspice: $errors"

# all inputs high at 100 C
IFS=, read -r _ _ _ _ level expected < <(grep '^ovel_lv__nand3_1,111,y,100,' "$folder/fs/levels.csv")
[ -n "$level" ] || fail "no level of ovel_lv__nand3_1 in state 111 at 100 C"
[ "$expected" = 0 ] || fail "ovel_lv__nand3_1 in state 111 should be low, the results say $expected"

grep -q '^MP[0-9] .*pfet_01v8_lvt W=0.42 L=0.65 ' cells/ovel_lv__nand3_1/ovel_lv__nand3_1.cdl \
    || fail "the schematic of ovel_lv__nand3_1 has no 0.42 / 0.65 um pull-up, which the reference assumes"

if awk -v level="$level" -v reference="$reference" -v tolerance="$tolerance" \
    'BEGIN {exit !(level + 0 > 0 && (level - reference) ^ 2 <= (tolerance * reference) ^ 2)}'; then
    echo "$name: $level V against $reference V"
    echo "PASS $name"
else
    fail "$level V against $reference V"
fi

# Worst of the three pull-ups at 3 sigma in the same run, against the same
# bench on the pull-up search's copy of the schematic at 0.65 um.  This holds
# the cell to the search's row and is no second opinion of the offset, which
# tests/test_levels_offset.sh holds to a hand calculation.
name=levels/nand3_offset_against_pullup_search
reference=$(awk -F, '$1 == "ovel_lv__nand3_1" && $2 == "Y" && $3 == "0.35" && $4 == "3" && $5 == "0.65" {print $8 * 0.5 / 100}' \
    study/results/pullup_levels.csv)
[ -n "$reference" ] || fail "no row Y, 0.35, 3, 0.65 of ovel_lv__nand3_1 in study/results/pullup_levels.csv"
[ -f "$folder/fs/levels_offset.csv" ] || fail "no offset results in $folder/fs"
level=$(awk -F, '$1 == "ovel_lv__nand3_1" && $2 == "111" && $6 == "100" && $5 == "3" && $8 == "0" \
    {if ($7 > worst) worst = $7; count++} END {if (count == 3) print worst}' "$folder/fs/levels_offset.csv")
[ -n "$level" ] || fail "not three offset levels of ovel_lv__nand3_1 in state 111 at 100 C"
if awk -v level="$level" -v reference="$reference" -v tolerance="$tolerance" \
    'BEGIN {exit !((level - reference) ^ 2 <= (tolerance * reference) ^ 2)}'; then
    echo "$name: $level V against $reference V"
    echo "PASS $name"
else
    fail "$level V against $reference V"
fi

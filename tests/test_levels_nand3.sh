#!/bin/bash
cd "$(dirname "$0")/.."
name=levels/nand3_against_pullup_bench
folder=build/check/levels_nand3

# The cell's three chains and the pull-up bench's stack of three fingers a
# device carry the same currents, since the chains' inner nodes sit at equal
# voltages, so the two levels agree closely.
# Three percent still fails a factor of two or a level from the wrong rail.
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

# row L = 0.60 um, three fingers, fs 100 C of the pull-up bench
reference=$(awk '$1 == "0.60" && $2 == "3" && $4 == "fs_100C_0v50" {print $6}' benches/nand3_pullup_levels.report)
[ -n "$reference" ] || fail "no row 0.60, 3 at fs_100C_0v50 in the pull-up bench's report"

if awk -v level="$level" -v reference="$reference" -v tolerance="$tolerance" \
    'BEGIN {exit !(level + 0 > 0 && (level - reference) ^ 2 <= (tolerance * reference) ^ 2)}'; then
    echo "$name: $level V against $reference V"
    echo "PASS $name"
else
    fail "$level V against $reference V"
fi

# worst of the three pull-ups at 3 sigma in the same run, against the
# review's probe of 12.7% in the architecture's table of pull-up length
# per cell
name=levels/nand3_offset_against_review_probe
reference=0.0635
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

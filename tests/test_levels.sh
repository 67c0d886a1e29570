#!/bin/bash
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/levels
failed=0

# run the report on one case and match its exit status and one line of output
expect() {
    local name=$1 status=$2 pattern=$3 output actual
    shift 3
    output=$(tclsh "$root/benches/levels.tcl" report -cells "$cases/cells" -limits "$root/signoff/ovel_lv.limits.toml" \
        -netlist "$cases/cells.spice" -sections fs -temperatures 100 "$@" 2>&1)
    actual=$?
    if [ "$actual" -eq "$status" ] && grep -Eq -- "$pattern" <<<"$output"; then
        echo "PASS $name"
    else
        echo "FAIL $name"
        failed=1
    fi
}

expect levels/below_bound 0 '^worst_pct = 9\.900$' -judge /dev/null "$cases/below_bound"
expect levels/above_bound 1 '^ovel_lv__nor2_1 +fs +100 +Y +A:0 B:1 +0 +0\.0505 +10\.100 +past the bound$' \
    -judge /dev/null "$cases/above_bound"
expect levels/above_bound_unjudged 0 '^worst_pct = 10\.100$' "$cases/above_bound"

expect levels/unequal_worst_cell 0 '^worst: ovel_lv__nor2_1 at fs 100 C, state A:0 B:1, node Y$' "$cases/unequal"
expect levels/unequal_worst_cell_reversed 0 '^worst: ovel_lv__nor2_1 at fs 100 C, state A:0 B:1, node Y$' \
    "$cases/unequal_reversed"
expect levels/unequal_worst 0 '^worst_pct = 6\.000$' "$cases/unequal"
expect levels/unequal_worst_reversed 0 '^worst_pct = 6\.000$' "$cases/unequal_reversed"

expect levels/missing_file 1 '^ovel_lv__nor2_1 +fs +100 +Y +(- +){4}no output file$' "$cases/missing_file"
expect levels/missing_value 1 '^ovel_lv__nor2_1 +fs +100 +Y +(- +){4}missing value in state A:1 B:0$' "$cases/missing_value"
expect levels/missing_line 1 '^ovel_lv__nor2_1 +fs +100 +Y +(- +){4}missing state A:1 B:0$' "$cases/missing_line"
expect levels/not_a_number 1 '^ovel_lv__nor2_1 +fs +100 +Y +(- +){4}not a number in state A:1 B:0: nan$' "$cases/not_a_number"
expect levels/garbled_number 1 '^ovel_lv__nor2_1 +fs +100 +Y +(- +){4}not a number in state A:1 B:0: 0\.0\.2e-1$' \
    "$cases/garbled_number"
expect levels/ngspice_error 1 '^ovel_lv__nor2_1 +fs +100 +Y +(- +){4}ngspice error$' "$cases/ngspice_error"
expect levels/ngspice_error_line 1 '^ngspice: fs: Error: RHS "v\(ovel_lv__nor2_1_10_y\)" invalid$' "$cases/ngspice_error"
expect levels/needs_netlist 2 'report needs the -netlist of the deck' -netlist "" "$cases/below_bound"
expect levels/missing_netlist 2 '^no netlist .*absent\.spice$' -netlist "$cases/absent.spice" "$cases/below_bound"
expect levels/failure_gives_no_worst 1 '^worst_pct not given, since 1 of 2 points failed$' "$cases/missing_value"

expect levels/listed_but_passes 1 '^ovel_lv__nor2_1 +fs +100 .* +pass, but listed in signoff/pending$' \
    -judge "$cases/pending" "$cases/below_bound"
expect levels/listed_miss 0 '^ovel_lv__nor2_1 +fs +100 .* +past the bound, listed in signoff/pending$' \
    -judge "$cases/pending" "$cases/above_bound"

exit $failed

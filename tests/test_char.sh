#!/bin/bash
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/char
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
corner=tt_025C_0v50
failed=0

# run a command, then match its exit status and one line of its output
expect() {
    local name=$1 status=$2 pattern=$3 output actual
    shift 3
    output=$(cd "$root" && "$@" 2>&1)
    actual=$?
    if [ "$actual" -eq "$status" ] && grep -Eq -- "$pattern" <<<"$output"; then
        echo "PASS $name"
    else
        echo "FAIL $name"
        printf '  exit %s: %s\n' "$actual" "$(tail -n 2 <<<"$output")"
        failed=1
    fi
}

# run a command that must pass without printing a line that matches
expect_absent() {
    local name=$1 pattern=$2 output
    shift 2
    if output=$(cd "$root" && "$@" 2>&1) && ! grep -Eq -- "$pattern" <<<"$output"; then
        echo "PASS $name"
    else
        echo "FAIL $name"
        failed=1
    fi
}

liberty() {
    tclsh char/char.tcl liberty -cells "$cases/cells" -corner $corner "$1"
}

# a copy of the good results with one change
planted() {
    local folder=$scratch/$1
    rm -rf "$folder"
    cp -r "$cases/results" "$folder"
    echo "$folder"
}

expect char/liberty_good 0 '^    cell \("ovel_lv__inv_1"\) \{$' liberty "$cases/results"

folder=$(planted missing_measurement)
sed -i '6s/^\([^,]*,[^,]*,\)[^,]*/\1/' "$folder/ovel_lv__inv_1/A/y.csv"
expect char/missing_measurement 2 "^ovel_lv__inv_1 arc A at $corner: point 5 has no delay_1" liberty "$folder"

folder=$(planted not_a_number)
sed -i '6s/^\([^,]*,[^,]*,\)[^,]*/\1nan/' "$folder/ovel_lv__inv_1/A/y.csv"
expect char/not_a_number 2 "^ovel_lv__inv_1 arc A at $corner: point 5 has no delay_1" liberty "$folder"

folder=$(planted ngspice_error)
echo 'Error: measure  delay_2  trig : out of interval' >> "$folder/ovel_lv__inv_1/A/ngspice.out"
expect char/ngspice_error 2 "^ovel_lv__inv_1 arc A at $corner: ngspice: Error: measure  delay_2" liberty "$folder"

folder=$(planted missing_results)
rm "$folder/ovel_lv__inv_1/A/y.csv"
expect char/missing_results 2 "^ovel_lv__inv_1 arc A at $corner: no results file y.csv" liberty "$folder"

folder=$(planted missing_log)
rm "$folder/ovel_lv__inv_1/A/ngspice.out"
expect char/missing_log 2 "^ovel_lv__inv_1 arc A at $corner: ngspice: no log ngspice.out" liberty "$folder"

folder=$(planted missing_point)
sed -i '50d' "$folder/ovel_lv__inv_1/A/y.csv"
expect char/missing_point 2 "^ovel_lv__inv_1 arc A at $corner: 48 points, where the table has 49" liberty "$folder"

folder=$(planted moved_point)
sed -i '3s/^[^,]*/9.9E-09/' "$folder/ovel_lv__inv_1/A/y.csv"
expect char/moved_point 2 "^ovel_lv__inv_1 arc A at $corner: point 2 is at slew 9.9E-09 s" liberty "$folder"

folder=$(planted unsettled)
sed -i '2s/^\(\([^,]*,\)\{6\}\)[^,]*/\10.3/' "$folder/ovel_lv__inv_1/A/y.csv"
expect char/unsettled 2 "^ovel_lv__inv_1 arc A at $corner: the output stands at 0.3 V at the end of edge 1" liberty "$folder"

folder=$(planted missing_leakage_state)
sed -i '/^1,/d' "$folder/ovel_lv__inv_1/leakage/leakage.csv"
expect char/missing_leakage_state 2 "^ovel_lv__inv_1 arc leakage at $corner: no state 1" liberty "$folder"

folder=$(planted index_past_limit)
cp "$cases/index_past_limit.tcl" "$folder/index.tcl"
expect char/liberty_index_past_limit 2 "slew index has 8 values, and the tables take 7" liberty "$folder"

# decks
expect char/deck_index_past_limit 2 "slew index has 8 values, and the tables take 7" \
    env PDK_ROOT=/opt/pdk tclsh char/char.tcl deck -cells "$cases/cells" -corner $corner -cell ovel_lv__inv_1 -arc A \
    -netlist "$cases/cells/ovel_lv__inv_1/cell.tcl" -index "$cases/index_past_limit.tcl"
expect char/deck_nokit 2 "^kit nokit: the characteriser has models only for sky130$" \
    env PDK_ROOT=/opt/pdk tclsh char/char.tcl deck -cells "$cases/cells" -limits "$cases/nokit.limits.toml" -corner $corner \
    -cell ovel_lv__inv_1 -arc A -netlist "$cases/cells/ovel_lv__inv_1/cell.tcl" -index "$cases/results/index.tcl"
expect char/deck_unknown_corner 2 "no corner ff_100C_0v50" \
    env PDK_ROOT=/opt/pdk tclsh char/char.tcl fo4 -cells "$cases/cells" -corner ff_100C_0v50 -netlist /dev/null

# FO4 run
expect char/index_from_fo4 0 '^slews \{5.1 10 20 41 81 160 320\}$' tclsh char/char.tcl index -cells "$cases/cells" -corner $corner "$cases/fo4"
mkdir -p "$scratch/fo4_garbled" && cp "$cases/fo4/ngspice.out" "$scratch/fo4_garbled/"
sed 's/input_capacitance [^ ]*/input_capacitance -/' "$cases/fo4/fo4.txt" > "$scratch/fo4_garbled/fo4.txt"
expect char/index_from_garbled_fo4 2 "^ovel_lv__inv_1 arc fo4 at $corner: input_capacitance is -" \
    tclsh char/char.tcl index -cells "$cases/cells" -corner $corner "$scratch/fo4_garbled"

# Verilog: the middle entry, rise before fall
# The case Liberty describes the same two cells as the level tests' case.
verilog="$cases/verilog"
verilog_cells=$root/tests/cases/levels/cells
expect verilog/middle_entry 0 '^        \(A -=> Y\) = \(111, 211\);$' tclsh char/verilog.tcl -cells "$verilog_cells" "$verilog/middle.lib"
expect verilog/conditional_paths 0 '^        if \(~A\) \(B -=> Y\) = \(511, 611\);$' tclsh char/verilog.tcl -cells "$verilog_cells" "$verilog/middle.lib"
expect_absent verilog/no_unconditional_beside_conditional '\(911|, 99[0-9]\)' tclsh char/verilog.tcl -cells "$verilog_cells" "$verilog/middle.lib"
expect verilog/truncated_liberty 2 '^Liberty: ' tclsh char/verilog.tcl -cells "$verilog_cells" "$verilog/truncated.lib"
expect verilog/missing_liberty 2 '^no Liberty file ' tclsh char/verilog.tcl -cells "$verilog_cells" "$scratch/none.lib"

exit $failed

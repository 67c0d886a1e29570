#!/bin/bash
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
cases=tests/cases/compare_report
folder=build/check/compare_report
committed=$cases/committed.report
failed=0

rm -rf "$folder" && mkdir -p "$folder"

# compare two reports and match the exit status and a piece of the output
expect() {
    local name=$1 status=$2 text=$3 output actual
    shift 3
    output=$(tclsh benches/compare_report.tcl "$@" 2>&1)
    actual=$?
    if [ "$actual" -eq "$status" ] && grep -Fq -- "$text" <<< "$output"; then
        echo "PASS compare_report/$name"
    else
        echo "compare_report: $name: exit $actual: $output"
        echo "FAIL compare_report/$name"
        failed=1
    fi
}

# the committed case with the first word OLD of line LINE set to NEW
vary() {
    local name=$1 line=$2 old=$3 new=$4
    awk -v line="$line" -v old="$old" -v new="$new" '
        NR == line {
            for (field = 1; field <= NF; field++) {
                if ($field "" == old "") {$field = new; found = 1; break}
            }
        }
        {print}
        END {if (!found) exit 1}' "$committed" > "$folder/$name.report" \
        || { echo "compare_report: no $old on line $line" >&2; rm -f "$folder/$name.report"; }
    echo "$folder/$name.report"
}

equal="equal to"
past="differ past the last printed digit"

expect equal 0 "$equal" "$committed" "$committed"
expect repadded 0 "$equal" "$committed" "$cases/repadded.report"

# every form of number that the benches print, one unit of the last digit
# away and just past it, above and below
while read -r form line old above past_above below past_below; do
    expect "${form}_above" 0 "$equal" "$committed" "$(vary "${form}_above" "$line" "$old" "$above")"
    expect "${form}_past_above" 1 ":$line: $old and $past_above $past" \
        "$committed" "$(vary "${form}_past_above" "$line" "$old" "$past_above")"
    expect "${form}_below" 0 "$equal" "$committed" "$(vary "${form}_below" "$line" "$old" "$below")"
    expect "${form}_past_below" 1 ":$line: $old and $past_below $past" \
        "$committed" "$(vary "${form}_past_below" "$line" "$old" "$past_below")"
done <<'EOF'
integer 3 462 463 463.1 461 460.9
signed_percent 3 +0.01% +0.02% +0.021% +0.00% -0.001%
decimal 4 379.6 379.7 379.71 379.5 379.49
negative_percent 4 -0.36% -0.35% -0.349% -0.37% -0.371%
trailing_zero 5 8.70 8.71 8.711 8.69 8.689
percent 5 1.06% 1.07% 1.071% 1.05% 1.049%
exponent 6 7.46608e-08 7.46609e-08 7.466091e-08 7.46607e-08 7.466069e-08
zero_decimal 6 0.000 0.001 0.0011 -0.001 -0.0011
positive_exponent 7 1e+06 2e+06 2.1e+06 0e+06 -1e+05
zero_integer 7 0 1 1.1 -1 -1.1
small_exponent 8 1e-12 2e-12 2.1e-12 0 -1e-13
negative_integer 11 -40 -39 -38.9 -41 -41.1
EOF

# The committed print sets the unit.
expect finer_print 0 "$equal" "$committed" "$(vary finer_print 3 462 462.5)"
expect coarser_print 1 ":4: 379.6 and 380 $past" "$committed" "$(vary coarser_print 4 379.6 380)"

# words
expect changed_word 1 ":3: measured and missed $past" "$committed" "$(vary changed_word 3 measured missed)"
expect changed_state 1 ":11: A1:1 and A1:0 $past" "$committed" "$(vary changed_state 11 A1:1 A1:0)"
expect percent_dropped 1 ":5: 1.06% and 1.06 $past" "$committed" "$(vary percent_dropped 5 1.06% 1.06)"
expect not_a_number 1 ":3: 462 and nan $past" "$committed" "$(vary not_a_number 3 462 nan)"
expect extra_word 1 ":13: 3 words and 4 words" "$committed" "$(vary extra_word 13 4.713 "4.713 V")"

# lines
{ cat "$committed"; echo "worst_mismatch_pct = 8.257"; } > "$folder/extra_line.report"
expect extra_line 1 "$folder/extra_line.report:15: a line past the end of $committed, which has 14 lines" \
    "$committed" "$folder/extra_line.report"
head -n 13 "$committed" > "$folder/missing_line.report"
expect missing_line 1 "$committed:14: a line past the end of $folder/missing_line.report, which has 13 lines" \
    "$committed" "$folder/missing_line.report"
: > "$folder/empty.report"
expect empty_fresh 1 "$committed:1: a line past the end of $folder/empty.report, which has 0 lines" \
    "$committed" "$folder/empty.report"

# missing and garbled reports
expect missing_committed 2 "$cases/absent.report: no committed report" "$cases/absent.report" "$committed"
expect missing_fresh 2 "$cases/absent.report: no fresh report" "$committed" "$cases/absent.report"
expect garbled_fresh 1 "$folder/garbled_fresh.report:4: garbled number 379.6.1" \
    "$committed" "$(vary garbled_fresh 4 379.6 379.6.1)"
expect garbled_exponent 1 "$folder/garbled_exponent.report:6: garbled number 7.46608e-" \
    "$committed" "$(vary garbled_exponent 6 7.46608e-08 7.46608e-)"
expect garbled_percent 1 "$folder/garbled_percent.report:5: garbled number 1.0.6%" \
    "$committed" "$(vary garbled_percent 5 1.06% 1.0.6%)"
expect garbled_committed 1 "$cases/garbled.report:3: garbled number 4.6.2" "$cases/garbled.report" "$cases/garbled.report"
expect usage 2 "usage: " "$committed"

# every committed bench report read against itself
reports=(benches/*.report)
[ -e "${reports[0]}" ] || { echo "compare_report: no benches/*.report"; echo "FAIL compare_report/committed_reports"; exit 1; }
for report in "${reports[@]}"; do
    expect "committed_$(basename "$report" .report)" 0 "$equal" "$report" "$report"
done

exit $failed

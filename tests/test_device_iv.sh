#!/bin/bash
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/device_iv
failed=0

# run the checker on one case and match its exit status and one line of output
expect() {
    local name=$1 status=$2 pattern=$3 output actual
    shift 3
    output=$(tclsh "$root/benches/compare_table.tcl" "$@" 2>&1)
    actual=$?
    if [ "$actual" -eq "$status" ] && grep -Eq -- "$pattern" <<<"$output"; then
        echo "PASS $name"
    else
        echo "FAIL $name"
        failed=1
    fi
}

table=$cases/table.csv

expect compare/inside_tolerance 0 '^3 figures, 3 pass \(1 at the printed digits\), 0 miss \(0 listed\), 0 missing or unreadable, 0 ngspice errors$' \
    "$table" "$cases/inside_tolerance"
expect compare/just_inside_tolerance 0 'on_current +tt_025C_0v50 +489 +498.7 +\+1\.98% +pass$' \
    "$table" "$cases/inside_tolerance"
expect compare/at_the_printed_digits 0 'off_current +tt_025C_0v50 +0.5 +0.54 +\+8\.00% +pass at the printed digits$' \
    "$table" "$cases/inside_tolerance"
expect compare/past_tolerance_above 1 'on_current +tt_025C_0v50 +489 +498.8 +\+2\.00% +miss$' \
    "$table" "$cases/past_tolerance_above"
expect compare/past_tolerance_below 1 'on_current +ss_n40C_0v50 +42.6 +41.74 +-2\.02% +miss$' \
    "$table" "$cases/past_tolerance_below"
expect compare/past_rounding 1 'off_current +tt_025C_0v50 +0.5 +0.56 +\+12\.00% +miss$' \
    "$table" "$cases/past_rounding"
expect compare/missing_figure 1 'on_current +ss_n40C_0v50 +42.6 +- +- +missing$' \
    "$table" "$cases/missing_figure"
expect compare/garbled_number 1 'on_current +tt_025C_0v50 +489 +4.89.1e2 +- +not a number$' \
    "$table" "$cases/garbled_number"
expect compare/not_a_number 1 'off_current +tt_025C_0v50 +0.5 +nan +- +not a number$' \
    "$table" "$cases/not_a_number"
expect compare/ngspice_error 1 '^ngspice: ss_n40C_0v50: could not find a valid modelname$' \
    "$table" "$cases/ngspice_error"
expect compare/miss_listed 0 'on_current +tt_025C_0v50 +489 +498.8 +\+2\.00% +miss, listed in signoff/pending$' \
    -pending "$cases/pending_miss" -name device_iv "$table" "$cases/past_tolerance_above"
expect compare/miss_listed_under_other_bench 1 'on_current +tt_025C_0v50 +489 +498.8 +\+2\.00% +miss$' \
    -pending "$cases/pending_other_bench" -name device_iv "$table" "$cases/past_tolerance_above"
expect compare/listed_but_passes 1 'on_current +tt_025C_0v50 +489 +[0-9.]+ +[-+][0-9.]+% +pass, but listed in signoff/pending$' \
    -pending "$cases/pending_miss" -name device_iv "$table" "$cases/inside_tolerance"
expect compare/listed_but_passes_at_the_printed_digits 1 'off_current +tt_025C_0v50 +0.5 +0.54 +\+8\.00% +pass at the printed digits, but listed in signoff/pending$' \
    -pending "$cases/pending_rounded" -name device_iv "$table" "$cases/inside_tolerance"
expect compare/missing_figure_listed 1 'on_current +ss_n40C_0v50 +42.6 +- +- +missing$' \
    -pending "$cases/pending_missing" -name device_iv "$table" "$cases/missing_figure"
expect compare/pending_without_name 2 'usage' -pending "$cases/pending_miss" "$table" "$cases/inside_tolerance"

exit $failed

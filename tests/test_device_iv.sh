#!/bin/bash
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/device_iv
failed=0

# expect CASE STATUS PATTERN: the checker's exit status and a line of its output
expect() {
    local name=$1 status=$2 pattern=$3 output actual
    output=$(tclsh "$root/benches/device_check.tcl" "$cases/table.csv" "$cases/$name" 2>&1)
    actual=$?
    if [ "$actual" -eq "$status" ] && grep -Eq -- "$pattern" <<<"$output"; then
        echo "PASS $name"
    else
        echo "FAIL $name"
        failed=1
    fi
}

expect inside_tolerance 0 '^3 figures, 3 pass, 0 fail, 0 ngspice errors$'
expect past_tolerance_above 1 'on_current +tt_025C_0v50 +489 +498.8 +miss$'
expect past_tolerance_below 1 'on_current +ss_n40C_0v50 +42.6 +41.74 +miss$'
expect past_rounding 1 'off_current +tt_025C_0v50 +0.5 +0.56 +miss$'
expect missing_figure 1 'on_current +ss_n40C_0v50 +42.6 +- +missing$'
expect garbled_number 1 'on_current +tt_025C_0v50 +489 +4.89.1e2 +not a number$'
expect not_a_number 1 'off_current +tt_025C_0v50 +0.5 +nan +not a number$'
expect ngspice_error 1 '^ngspice: ss_n40C_0v50: could not find a valid modelname$'

exit $failed

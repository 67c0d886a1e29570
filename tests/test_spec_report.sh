#!/bin/bash
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/spec_report
failed=0

# run the report on one case and match its exit status and one line of output
expect() {
    local name=$1 status=$2 pattern=$3 case=$4 output actual
    shift 4
    output=$(tclsh "$root/benches/spec_report.tcl" -limits "$cases/limits.toml" -bench demo \
        -figures "delay_ns gain" "$@" "$cases/$case" 2>&1)
    actual=$?
    if [ "$actual" -eq "$status" ] && grep -Eq -- "$pattern" <<< "$output"; then
        echo "PASS $name"
    else
        echo "FAIL $name"
        failed=1
    fi
}

both="typical slow"

expect spec_report/pass 0 '^5 judged, 3 pass, 0 past the bound, 2 stretch missed, 0 failed$' pass -corners "$both"
expect spec_report/stretch_miss_passes 0 '^slow +gain +61 +gain_aim +min 150 +missed, a stretch row$' pass -corners "$both"
expect spec_report/unbound_figure 0 '^slow +delay_ns +726.3 +- +- +measured$' pass -corners "$both"
expect spec_report/at_max 0 '^typical +delay_ns +35 +delay_typical +max 35 +pass$' at_max -corners "$both"
expect spec_report/past_max 1 '^row delay_typical: delay_ns past its bound at typical$' past_max -corners "$both"
expect spec_report/past_min 1 '^row gain: gain past its bound at slow$' past_min -corners "$both"
expect spec_report/missing_figure 1 '^row gain: gain not measured at slow$' missing_figure -corners "$both"
expect spec_report/missing_figure_named 1 '^results: slow: gain missing$' missing_figure -corners "$both"
expect spec_report/not_a_number 1 '^results: typical: delay_ns not a number: nan$' not_a_number -corners "$both"
expect spec_report/garbled_number 1 '^results: typical: delay_ns not a number: 2\.0\.5$' garbled_number -corners "$both"
expect spec_report/printed_twice 1 '^results: typical: gain printed 2 times$' printed_twice -corners "$both"
expect spec_report/ngspice_error 1 '^ngspice: slow: Error: no such vector v\(xovel\.y\)$' ngspice_error -corners "$both"
expect spec_report/ngspice_error_voids 1 '^row gain: gain not measured at slow$' ngspice_error -corners "$both"
expect spec_report/missing_log 1 '^ngspice: slow: no log ngspice.out$' missing_log -corners "$both"
expect spec_report/corner_not_run 1 '^row gain: demo.gain binds slow, which was not run$' pass -corners typical
expect spec_report/unread_figure 2 'bounds demo.gain, which the report does not read' pass -corners "$both" -figures delay_ns
expect spec_report/unjudged_past_max 0 '^typical +delay_ns +35\.01 +- +- +measured$' past_max -corners "$both" -judge no
expect spec_report/unjudged_missing_figure 1 '^slow +gain +- +- +- +failed$' missing_figure -corners "$both" -judge no
expect spec_report/judge_garbled 2 '^usage: ' pass -corners "$both" -judge maybe

exit $failed

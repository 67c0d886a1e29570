#!/bin/bash
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/study_devices
results=$root/study/results/devices.csv
run=$root/build/study_devices_check
kit_models=${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/combined/continuous/models_fet.spice
failed=0

verdict() {
    if [ "$2" = 0 ]; then
        echo "PASS $1"
    else
        echo "FAIL $1"
        failed=1
    fi
}

# run the report on one case and match its exit status and one line of
# output; a failed report must write no results and print no table
expect_report() {
    local name=$1 status=$2 pattern=$3 folder=$4 output actual ok=1
    rm -rf "$run/report" && mkdir -p "$run/report"
    output=$(tclsh "$root/study/devices.tcl" report -deck "$cases/deck.sp" -models "${5:-$cases/models.spice}" \
        -corners tt_025C_0v50 -csv "$run/report/devices.csv" -rst "$run/report/devices.rst" "$cases/$folder" 2>&1)
    actual=$?
    if [ "$actual" -eq "$status" ] && grep -Eq -- "$pattern" <<<"$output"; then
        ok=0
    fi
    if [ "$status" -ne 0 ] && { [ -e "$run/report/devices.csv" ] || [ -e "$run/report/devices.rst" ] ||
            grep -q '^device ' <<<"$output"; }; then
        ok=1
    fi
    verdict "$name" $ok
}

# report
expect_report study_devices/report_n_row 0 \
    '^nfet_01v8_lvt +0\.35 +tt_025C_0v50 +no +489 +0\.421 +778 +1850 +1\.45 +0\.534$' good
expect_report study_devices/report_p_row 0 \
    '^pfet_01v8_lvt +0\.6 +tt_025C_0v50 +no +735 +31\.2 +563 +1340 +1\.54 +0\.383$' good
first=$(head -n 1 "$run/report/devices.csv" 2>/dev/null)
verdict study_devices/report_csv_first_line $([ "$first" = "written by make study_devices" ]; echo $?)
first=$(head -n 1 "$run/report/devices.rst" 2>/dev/null)
verdict study_devices/report_rst_first_line $([ "$first" = ".. Written by make study_devices." ]; echo $?)

# The doc gives the least and greatest ratio of R to 0.72 VDD / Ion, 1.06
# for the n row and 1.15 for the p row, whichever comes first.
range='^1\.06 to 1\.15 times that estimate'
expect_report study_devices/report_estimate_range 0 '' good
verdict study_devices/report_estimate_range_text $(grep -Eq "$range" "$run/report/devices.rst"; echo $?)
expect_report study_devices/report_estimate_range_reversed 0 '' good_reversed
verdict study_devices/report_estimate_range_reversed_text $(grep -Eq "$range" "$run/report/devices.rst"; echo $?)

failure='^FAILED (nfet_01v8_lvt at l = 0\.35|pfet_01v8_lvt at l = 0\.6) um, tt_025C_0v50: '
expect_report study_devices/missing_file 1 "${failure/(*)/nfet_01v8_lvt at l = 0\\.35}no results file$" missing_file
expect_report study_devices/missing_log 1 "${failure/(*)/pfet_01v8_lvt at l = 0\\.6}no log ngspice\.out$" missing_log
expect_report study_devices/not_a_number 1 "${failure/(*)/pfet_01v8_lvt at l = 0\\.6}not a number for t50_load2_s: nan$" \
    not_a_number
expect_report study_devices/garbled_number 1 \
    "${failure/(*)/pfet_01v8_lvt at l = 0\\.6}not a number for gate_charge_c: 3\.2\.3733E-16$" garbled_number
expect_report study_devices/truncated 1 "${failure/(*)/pfet_01v8_lvt at l = 0\\.6}incomplete row, 6 of 14 fields$" truncated
expect_report study_devices/missing_row 1 "${failure/(*)/pfet_01v8_lvt at l = 0\\.6}no row$" missing_row
expect_report study_devices/no_crossing 1 "${failure/(*)/nfet_01v8_lvt at l = 0\\.35}no value for t50_load2_s$" no_crossing
expect_report study_devices/no_crossing_log 1 \
    "${failure/(*)/nfet_01v8_lvt at l = 0\\.35}ngspice: Error: measure +t50_load2 +trig\(TRIG\) : out of interval$" no_crossing
expect_report study_devices/ngspice_error 1 \
    "${failure/(*)/pfet_01v8_lvt at l = 0\\.6}ngspice: Error: RHS \"abs\(i\(v\.x2\.vcurrent\)\)\" invalid$" ngspice_error
expect_report study_devices/times_reversed 1 "${failure/(*)/pfet_01v8_lvt at l = 0\\.6}times .* do not grow with the load$" \
    times_reversed
expect_report study_devices/exchanged_sense 1 "${failure/(*)/pfet_01v8_lvt at l = 0\\.6}capacitances .* not positive$" \
    exchanged_sense
expect_report study_devices/missing_models 1 '^FAILED nfet_01v8_lvt: cannot read the model file ' good "$cases/nokit.spice"

# bin edges
expect_edge() {
    local name=$1 status=$2 pattern=$3 output actual
    shift 3
    output=$(tclsh "$root/study/devices.tcl" edge "$@" 2>&1)
    actual=$?
    verdict "$name" $([ "$actual" -eq "$status" ] && grep -Eq -- "$pattern" <<<"$output"; echo $?)
}

expect_edge study_devices/edge_upper 0 '^yes$' -models "$cases/models.spice" nfet_01v8_lvt 0.42 0.5
expect_edge study_devices/edge_just_above 0 '^no$' -models "$cases/models.spice" nfet_01v8_lvt 0.42 0.501
expect_edge study_devices/edge_just_below 0 '^no$' -models "$cases/models.spice" nfet_01v8_lvt 0.42 0.499
expect_edge study_devices/edge_least_length 0 '^yes$' -models "$cases/models.spice" nfet_01v8_lvt 0.42 0.15
expect_edge study_devices/edge_of_a_wider_bin 0 '^no$' -models "$cases/models.spice" nfet_01v8_lvt 0.42 0.35
expect_edge study_devices/edge_p 0 '^yes$' -models "$cases/models.spice" pfet_01v8_lvt 0.42 0.5
expect_edge study_devices/edge_p_just_above 0 '^no$' -models "$cases/models.spice" pfet_01v8_lvt 0.42 0.501
expect_edge study_devices/edge_outside_every_bin 1 'no bin holds W = 0\.42 um and L = 0\.349 um$' \
    -models "$cases/models.spice" pfet_01v8_lvt 0.42 0.349
expect_edge study_devices/edge_garbled_bin 1 'has no number for wmin$' \
    -models "$cases/models.spice" pfet_01v8_garbled 0.42 0.4
expect_edge study_devices/edge_unknown_device 1 'no subcircuit sky130_fd_pr__nokit_fet' \
    -models "$cases/models.spice" nokit_fet 0.42 0.5
expect_edge study_devices/edge_kit 0 '^yes$' -models "$kit_models" nfet_01v8_lvt 0.42 0.5
expect_edge study_devices/edge_kit_just_above 0 '^no$' -models "$kit_models" nfet_01v8_lvt 0.42 0.501

# field of the results row of DEVICE at L and CORNER, in the file FILE
field() {
    awk -F, -v device="$2" -v gate_length="$3" -v corner="$4" -v name="$5" '
        $1 == "device" { for (i = 1; i <= NF; i++) column[$i] = i; next }
        $1 == device && $2 + 0 == gate_length + 0 && $3 == corner && (name in column) { print $column[name]; found = 1 }
        END { exit !found }' "$1"
}

# true when A is within FRACTION of B
within() {
    awk -v a="$1" -v b="$2" -v fraction="$3" 'BEGIN { exit !(a != "" && b > 0 && a / b >= 1 - fraction && a / b <= 1 + fraction) }'
}

# R against the hand estimate 0.72 VDD / Ion, from the results file: status
# 0 within the tolerance, 1 past it, 2 for a missing figure
# The constant-current estimate lies 4% to 22% under R at both corners. 25%
# holds that, while a factor of two or the R of the other row misses it.
hand_resistance() {
    local on r
    on=$(field "$1" "$2" "$3" "$4" on_na_per_um) && r=$(field "$1" "$2" "$3" "$4" r_kohm_um) || return 2
    within "$r" "$(awk -v on="$on" 'BEGIN { print 0.72 * 0.5 / (on * 1e-9) / 1e3 }')" 0.25
}

hand_resistance "$results" nfet_01v8_lvt 0.35 ss_n40C_0v50
verdict study_devices/hand_resistance_n $?
hand_resistance "$results" pfet_01v8_lvt 0.6 ss_n40C_0v50
verdict study_devices/hand_resistance_p $?
for row in "nfet_01v8_lvt 0.35" "pfet_01v8_lvt 0.6"; do
    hand_resistance "$cases/hand_doubled.csv" $row ss_n40C_0v50
    verdict "study_devices/hand_resistance_doubled_${row%% *}" $(($? != 1))
    hand_resistance "$cases/hand_exchanged.csv" $row ss_n40C_0v50
    verdict "study_devices/hand_resistance_exchanged_${row%% *}" $(($? != 1))
done
hand_resistance "$results" nfet_01v8_lvt 0.4 ss_n40C_0v50
verdict study_devices/hand_resistance_missing_row $(($? != 2))

# currents against the device current bench's table
# That bench's devices have no drain or source area. The drain of the study
# lowers the off current of nfet_01v8_lvt by 5%, so off currents compare
# within 10% and on currents within 2%.
table=$root/benches/device_table.csv
table_value() {
    awk -F, -v device="$1" -v figure="$2" -v corner="$3" '
        $1 == device && $2 == 0.42 && $3 + 0 == 0.35 && $4 == figure && $5 == corner { print $7; found = 1 }
        END { exit !found }' "$table"
}
for device in nfet_01v8_lvt pfet_01v8_lvt; do
    for corner in tt_025C_0v50 ss_n40C_0v50; do
        within "$(field "$results" $device 0.35 $corner on_na_per_um)" "$(table_value $device on_current $corner)" 0.02
        verdict "study_devices/on_current_${device}_$corner" $?
    done
    within "$(field "$results" $device 0.35 tt_025C_0v50 off_pa_per_um)" "$(table_value $device off_current tt_025C_0v50)" 0.10
    verdict "study_devices/off_current_${device}_tt_025C_0v50" $?
done

# gate and diffusion capacitance against a second simulation
# The gate and the drain of nfet_01v8_lvt at 0.42 / 0.35 um at tt 25 C are
# each charged to 0.5 V by a constant current, and C = I t / 0.5 V. It
# agrees within 3%, more than the rounding of the results file.
rm -rf "$run/charge" && mkdir -p "$run/charge"
cp "$root/benches/spiceinit" "$run/charge/.spiceinit"
printf '.lib %s tt\n.temp 25\n' "${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/combined/sky130.lib.spice" > "$run/charge/corner.spice"
(cd "$run/charge" && ngspice -b "$cases/charge_current.sp" > ngspice.out 2>&1)
status=$?
if [ "$status" -ne 0 ] || grep -Eiq 'error|could not find|no such' "$run/charge/ngspice.out"; then
    status=1
fi
charges=$(sed -n 2p "$run/charge/charge_current.csv" 2>/dev/null)
[ "$status" -eq 0 ] && within "${charges%%,*}" "$(field "$results" nfet_01v8_lvt 0.35 tt_025C_0v50 gate_ff_per_um)" 0.03
verdict study_devices/gate_capacitance_by_current $?
[ "$status" -eq 0 ] && within "${charges##*,}" "$(field "$results" nfet_01v8_lvt 0.35 tt_025C_0v50 diffusion_ff_per_um)" 0.03
verdict study_devices/diffusion_capacitance_by_current $?

exit $failed

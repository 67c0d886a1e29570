#!/usr/bin/env bash
netlist=$1
view=$2
bench=$(dirname "$0")/compare8_bench.v
for file in "$netlist" "$view" "$bench"; do
    if [ ! -r "$file" ]; then
        echo "function: no file ${file:-given}" >&2
        exit 2
    fi
done

run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT
if ! iverilog -gspecify -o "$run/bench" "$bench" "$netlist" "$view" > "$run/compile" 2>&1; then
    cat "$run/compile" >&2
    echo "function: iverilog failed on $netlist" >&2
    exit 2
fi
vvp -n "$run/bench" > "$run/output" 2>&1
summary=$(grep '^pairs ' "$run/output")
grep '^mismatch ' "$run/output" >&2
if ! [[ $summary =~ ^pairs\ ([0-9]+)\ mismatches\ ([0-9]+)$ ]]; then
    cat "$run/output" >&2
    echo "function: no result from the run on $netlist" >&2
    exit 2
fi
echo "compare8 $netlist: ${BASH_REMATCH[1]} input pairs, ${BASH_REMATCH[2]} wrong"
[ "${BASH_REMATCH[1]}" -eq 65536 ] && [ "${BASH_REMATCH[2]}" -eq 0 ]

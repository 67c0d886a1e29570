#!/usr/bin/env bash
# Each test prints PASS NAME or FAIL NAME.  A failing case whose name is
# listed as test:NAME in signoff/pending is a known miss and does not fail
# the run; any other failure, or a test that prints nothing, does.
cd "$(dirname "$0")/.."
mkdir -p build/check
passed=0
failed=0
unlisted=0
listed=$(sed -n 's/^test:\([^[:space:]]*\).*/\1/p' signoff/pending 2>/dev/null)

for test in tests/test_*.sh tests/test_*.tcl; do
    [ -e "$test" ] || continue
    case $test in
        *.tcl) output=$(tclsh "$test" 2>&1) ;;
        *) output=$(bash "$test" 2>&1) ;;
    esac
    status=$?
    results=$(printf '%s\n' "$output" | grep -E '^(PASS|FAIL) ')
    printf '%s\n' "$output" | grep -vE '^(PASS|FAIL) ' | sed "s|^|  $test: |"
    if [ -z "$results" ]; then
        echo "FAIL $test (no result, exit $status)"
        failed=$((failed + 1))
        unlisted=$((unlisted + 1))
        continue
    fi
    while read -r verdict name; do
        if [ "$verdict" = PASS ]; then
            passed=$((passed + 1))
            echo "PASS $name"
        else
            failed=$((failed + 1))
            if printf '%s\n' "$listed" | grep -qxF "$name"; then
                echo "FAIL $name (listed in signoff/pending)"
            else
                echo "FAIL $name"
                unlisted=$((unlisted + 1))
            fi
        fi
    done <<< "$results"
    if [ "$status" -ne 0 ] && ! printf '%s\n' "$results" | grep -q '^FAIL '; then
        echo "FAIL $test (exit $status with no failing case)"
        failed=$((failed + 1))
        unlisted=$((unlisted + 1))
    fi
done

summary="$passed passed, $failed failed"
echo "$summary" > build/check/summary
echo "$summary"
[ "$unlisted" -eq 0 ]

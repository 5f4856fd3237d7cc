#!/usr/bin/env bash
# ==============================================================================
# run_ctrl.sh    build and run the control logic testbench
# ==============================================================================
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$root/build/logic
log=$build/ctrl_tb.log
sources=("$root/rtl/ladfrac_mash.sv" "$root/rtl/ladfrac_ctrl.sv" "$root/tests/logic/ctrl_tb.sv")

expected=118

mkdir -p "$build"
rm -f "$log" "$build/ctrl_tb.vvp"

# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "$tool not found"; echo "0 passed, 1 failed"; exit 1; }
done
if ! iverilog -g2012 -o "$build/ctrl_tb.vvp" "${sources[@]}" 2>"$build/ctrl_tb.build.log"; then
    cat "$build/ctrl_tb.build.log"
    echo "0 passed, 1 failed"
    exit 1
fi
status=0
vvp -n "$build/ctrl_tb.vvp" >"$log" 2>&1 || status=$?
grep -E '^FAIL|time-out' "$log"

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

# A run that stopped early, or lost cases, counts the missing ones as failed.
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
if [[ -z $summary ]]; then
    echo "no closing line from the testbench"
    echo "0 passed, $expected failed"
    exit 1
fi
read -r passed _ failed _ <<<"$summary"
if (( passed + failed < expected )); then
    failed=$(( expected - passed ))
fi
if (( status != 0 )); then
    failed=$(( failed + 1 ))
fi
echo "$passed passed, $failed failed"
(( failed == 0 ))

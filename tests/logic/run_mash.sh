#!/usr/bin/env bash
# ==============================================================================
# run_mash.sh    build and run the MASH testbench
# ==============================================================================
#
# Usage: tests/logic/run_mash.sh [verilator|icarus]   (default verilator)

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
simulator=${1:-verilator}
build=$root/build/logic
log=$build/mash_tb.$simulator.log
sources=("$root/rtl/ladfrac_mash.sv" "$root/tests/logic/mash_tb.sv")

# 9 words of 7 checks, 2 for the word change, 1 for reset
expected=66

mkdir -p "$build"
rm -f "$log"

# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

status=0
case $simulator in
    verilator)
        command -v verilator >/dev/null || { echo "verilator not found"; exit 1; }
        rm -rf "$build/mash_tb.obj"
        verilator --binary --timing -Wall --top-module mash_tb --build-jobs 2 \
            -Mdir "$build/mash_tb.obj" -o mash_tb "${sources[@]}" >"$build/mash_tb.build.log" 2>&1 \
            || { cat "$build/mash_tb.build.log"; echo "verilator build failed"; exit 1; }
        "$build/mash_tb.obj/mash_tb" 2>&1 | tee "$log" || status=$?
        ;;
    icarus)
        command -v iverilog >/dev/null || { echo "iverilog not found"; exit 1; }
        iverilog -g2012 -Wall -o "$build/mash_tb.vvp" "${sources[@]}"
        vvp -n "$build/mash_tb.vvp" 2>&1 | tee "$log" || status=$?
        ;;
    *)
        echo "unknown simulator: $simulator"
        exit 1
        ;;
esac

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

# A missing or short closing line is a failure, so a run that stopped early
# cannot pass.
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1 || true)
if [[ -z $summary ]]; then
    echo "no closing line from the testbench"
    exit 1
fi
read -r passed _ failed _ <<<"$summary"
if (( status != 0 || failed != 0 || passed != expected )); then
    echo "MASH testbench failed ($simulator): exit $status, $passed of $expected passed, $failed failed"
    exit 1
fi
echo "MASH testbench passed ($simulator)"

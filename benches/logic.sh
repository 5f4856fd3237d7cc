#!/usr/bin/env bash
# ==============================================================================
# logic.sh    self-checking run of the control logic around the model
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_bench}
program=$root/build/logic_bench/logic_bench
parameters=$root/tests/cases/logic/nominal.params
mkdir -p "$work"

fail() {
    echo "logic: $1" >&2
    exit 1
}

for tool in make verilator; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

make -s -C "$root" build/logic_bench/logic_bench >"$work/build.log" 2>&1 || {
    cat "$work/build.log" >&2
    fail "build failed"
}

status=0
"$program" "$parameters" >"$work/logic_bench.log" 2>&1 || status=$?
cat "$work/logic_bench.log"
(( status == 0 )) || fail "bench stopped with status $status"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Each count must appear exactly once as a whole number, or the run is void.
for name in failures mean_errors trim_range_errors; do
    values=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "$work/logic_bench.log")
    [[ $values =~ ^[0-9]+$ ]] || fail "no single count of $name in the log"
done

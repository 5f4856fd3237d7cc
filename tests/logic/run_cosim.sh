#!/usr/bin/env bash
# ==============================================================================
# run_cosim.sh    Verilated logic under ngspice against an Icarus reference
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$root/build/logic
cd "$root"
mkdir -p "$build"

for tool in iverilog vvp ngspice; do
    command -v "$tool" >/dev/null || { echo "$tool not found"; exit 1; }
done

# ------------------------------------------------------------------------------
# Compile the wrapper and run the reference
# ------------------------------------------------------------------------------

rm -f "$build"/loop_logic_tb.vvp "$build"/cosim_*.txt "$build"/cosim_check.*

[ -f build/logic/loop/loop_logic.so ] || { echo "build/logic/loop/loop_logic.so missing (make logic)"; exit 1; }
iverilog -g2012 -o build/logic/loop_logic_tb.vvp \
    rtl/ladfrac_mash.sv benches/loop_logic.sv tests/logic/loop_logic_tb.sv
vvp -n build/logic/loop_logic_tb.vvp | grep '^cycle' >"$build/cosim_reference.txt"

# A reference with unknowns or short of 200 edges would make the comparison
# meaningless.
if [[ $(grep -cE '^cycle [0-9]+ p [0-9]+ next [0-9]+$' "$build/cosim_reference.txt") -ne 200 ]]; then
    echo "Icarus reference is incomplete or unknown"
    exit 1
fi

# ------------------------------------------------------------------------------
# Run the deck
# ------------------------------------------------------------------------------

# ngspice must start in the project root, because the library path is relative to it.
start=$(date +%s)
status=0
ngspice -b tests/logic/cosim_check.sp >"$build/cosim_check.log" 2>"$build/cosim_check.err" || status=$?
elapsed=$(( $(date +%s) - start ))

grep -E '^[a-z0-9_]+ = ' "$build/cosim_check.log" || true
echo "cosim_run_s = $elapsed"

# d_cosim reports a missing or unloadable model only as a warning and the run
# goes on with the outputs stuck at zero, so those messages are fatal here.
if (( status != 0 )); then
    echo "ngspice failed with exit $status"
    exit 1
fi
if grep -qiE 'mismatched XSPICE|unable to open|failed to load|cannot open|fatal|abort' \
        "$build/cosim_check.log" "$build/cosim_check.err"; then
    grep -iE 'mismatched XSPICE|unable to open|failed to load|cannot open|fatal|abort' \
        "$build/cosim_check.log" "$build/cosim_check.err"
    echo "d_cosim did not load the model"
    exit 1
fi

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

grep '^cycle' "$build/cosim_check.log" >"$build/cosim_spice.txt" || true
if ! diff "$build/cosim_reference.txt" "$build/cosim_spice.txt" >"$build/cosim_diff.txt"; then
    head -n 20 "$build/cosim_diff.txt"
    echo "decoded words differ from the Icarus reference"
    exit 1
fi

# 600 ps of logic delay plus the bridge and one kit buffer. The 1 ns default
# output delay of d_cosim would push it past 1.5 ns.
delay=$(awk '$1 == "clk_to_p1_ps" { print $3 }' "$build/cosim_check.log")
if ! awk -v d="${delay:-x}" 'BEGIN { exit !(d + 0 == d && d > 600 && d < 1200) }'; then
    echo "clk to p1 delay ${delay:-missing} ps is outside 600 to 1200 ps"
    exit 1
fi

echo "cosim check passed: 200 edges match the Icarus reference"

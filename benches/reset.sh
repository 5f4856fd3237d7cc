#!/usr/bin/env bash
# ==============================================================================
# reset.sh    four-state reset run of the control logic
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "$tool not found" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

rm -f "$work/reset_tb.vvp" "$work/reset_tb.log"
iverilog -g2012 -o "$work/reset_tb.vvp" \
    "$root/rtl/ladfrac_mash.sv" "$root/rtl/ladfrac_ctrl.sv" "$root/tests/logic/reset_tb.sv"
vvp -n "$work/reset_tb.vvp" >"$work/reset_tb.log"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# A run that ended early prints no count, or watched too few samples to have
# covered the 4 us after the release.
samples=$(awk '$1 == "samples" && $2 == "=" { print $3 }' "$work/reset_tb.log")
unknown=$(awk '$1 == "unknown_outputs" && $2 == "=" { print $3 }' "$work/reset_tb.log")
if ! [[ $samples =~ ^[0-9]+$ && $unknown =~ ^[0-9]+$ ]] || (( samples < 8000 )); then
    cat "$work/reset_tb.log" >&2
    echo "reset run incomplete" >&2
    exit 1
fi
echo "unknown_outputs = $unknown"

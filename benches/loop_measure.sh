#!/usr/bin/env bash
# ==============================================================================
# loop_measure.sh    figures of a loop run from its waveform file
# ==============================================================================
set -euo pipefail

# usage: loop_measure.sh WAVE [power|nopower] [VCTRL]
wave=${1:?waveform file}
with_power=${2:-power}
vctrl=${3:-v(vctrl)}
root=$(cd "$(dirname "$0")/.." && pwd)
ladmeas=$root/build/meas/ladmeas
level=$(awk -v v="${SIGNOFF_VDD:-1.8}" 'BEGIN { print v / 2 }')

[ -x "$ladmeas" ] || { echo "loop_measure: missing $ladmeas (make meas)" >&2; exit 2; }
[ -s "$wave" ] || { echo "loop_measure: no waveform $wave" >&2; exit 2; }

# Word B (N = 13, F = 65169) after the step at 1 us
target_hz=$(awk 'BEGIN { printf "%.6f", (13 + 65169 / 65536 + 1 / 131072) * 50e6 }')
first="3.0e-6 3.5e-6"
second="3.5e-6 4.0e-6"

# ------------------------------------------------------------------------------
# Lock windows
# ------------------------------------------------------------------------------

# shellcheck disable=SC2086
"$ladmeas" lock "$wave" --signal "v(clk_out)" --level "$level" --target-hz "$target_hz" \
  --window $first --window $second
if [ "$with_power" = power ]; then
  "$ladmeas" power "$wave" --voltage "v(vdd)" --current "i(vsup)" --window 3.0e-6 4.0e-6
fi

# ------------------------------------------------------------------------------
# Phase error at the PFD, output jitter and reference ripple in lock
# ------------------------------------------------------------------------------

"$ladmeas" phase "$wave" --ref "v(ref)" --div "v(div)" --level "$level" --window 3.0e-6 4.0e-6
"$ladmeas" tie "$wave" --signal "v(clk_out)" --level "$level" --window 3.0e-6 4.0e-6
"$ladmeas" ripple "$wave" --signal "$vctrl" --period 20e-9 --window 3.0e-6 4.0e-6

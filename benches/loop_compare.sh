#!/usr/bin/env bash
# ==============================================================================
# loop_compare.sh    step response of two settling runs side by side
# ==============================================================================
set -euo pipefail

# usage: loop_compare.sh OLD_WAVE NEW_WAVE
# OLD_WAVE is a settling run that wrote the output clock v(clk_out), NEW_WAVE
# one that wrote the phase model's v(ph). Each gives its lock figure and its
# mean frequency in each reference cycle of the 2 us after the 2% step at
# 1 us; the largest difference of the two is printed as a share of the step.
old=${1:?old waveform}
new=${2:?new waveform}
root=$(cd "$(dirname "$0")/.." && pwd)
ladmeas=$root/build/meas/ladmeas
[ -x "$ladmeas" ] || { echo "loop_compare: missing $ladmeas (make meas)" >&2; exit 2; }

word_a_hz=$(awk 'BEGIN { printf "%.6f", (13 + 47186 / 65536 + 1 / 131072) * 50e6 }')
word_b_hz=$(awk 'BEGIN { printf "%.6f", (13 + 65169 / 65536 + 1 / 131072) * 50e6 }')

# ------------------------------------------------------------------------------
# Lock windows
# ------------------------------------------------------------------------------

"$ladmeas" lock "$old" --signal "v(clk_out)" --level 0.9 --target-hz "$word_b_hz" \
  --window 3.0e-6 3.5e-6 --window 3.5e-6 4.0e-6 | sed 's/^/old_/'
"$ladmeas" rate "$new" --phase "v(ph)" --target-hz "$word_b_hz" \
  --window 3.0e-6 3.5e-6 --window 3.5e-6 4.0e-6 | sed 's/^/new_/'

# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

# The reference edges of both runs fall at 27.3 ns plus whole periods, and
# each cycle runs from one of them to the next.
"$ladmeas" track "$old" --signal "v(clk_out)" --level 0.9 --period 20e-9 \
  --window 1.0073e-6 3.0073e-6 > "${new%.txt}.old_track"
"$ladmeas" track "$new" --phase "v(ph)" --period 20e-9 \
  --window 1.0073e-6 3.0073e-6 > "${new%.txt}.new_track"
paste "${new%.txt}.old_track" "${new%.txt}.new_track" | awk -v a="$word_a_hz" -v b="$word_b_hz" '
  NF != 4 { bad = 1 }
  {
    d = ($4 - $2) / (b - a) * 100; if (d < 0) d = -d
    if (d > worst) { worst = d; at = $1 }
    n++
  }
  END {
    if (bad || n != 100) { print "loop_compare: cycles do not pair up" > "/dev/stderr"; exit 2 }
    printf "step_cycles = %d\nstep_difference_pct = %.3f\nstep_difference_at_s = %.4e\n", n, worst, at
  }'

#!/usr/bin/env bash
# ==============================================================================
# run.sh    build ladmeas and its tests, then run them
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$root/build/meas
cxx=${CXX:-g++}
flags=(-std=c++17 -O2 -Wall -Wextra)

mkdir -p "$build"

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

"$cxx" "${flags[@]}" -o "$build/ladmeas" \
    "$root/meas/ladmeas.cpp" "$root/meas/measure.cpp" "$root/meas/waveform.cpp"
"$cxx" "${flags[@]}" -o "$build/test_ladmeas" "$root/tests/meas/test_ladmeas.cpp"

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

"$build/test_ladmeas" "$build/ladmeas" "$root/tests/cases/meas" "$build/cases"

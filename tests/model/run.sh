#!/usr/bin/env bash
# ==============================================================================
# run.sh    builds and runs the loop model tests
# ==============================================================================
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)

if ! make -s -C "$root" build/model/test_model; then
  echo "model tests: build failed"
  echo "0 passed, 1 failed"
  exit 1
fi
"$root/build/model/test_model" "$root/tests/cases/model"

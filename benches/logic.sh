#!/usr/bin/env bash
# ==============================================================================
# logic.sh    self-checking run of the control logic around the model
# ==============================================================================
set -euo pipefail

echo "logic: bench not built yet" >&2
exit 1

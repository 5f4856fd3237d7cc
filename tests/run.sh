#!/usr/bin/env bash
# ==============================================================================
# run.sh    runs every test suite and sums their results
# ==============================================================================
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
log=$root/build/tests
mkdir -p "$log"

suites=(
  "logic      bash $root/tests/logic/run_mash.sh icarus"
  "ctrl       bash $root/tests/logic/run_ctrl.sh"
  "meas       bash $root/tests/meas/run.sh"
  "cosim      bash $root/tests/logic/run_cosim.sh"
  "model      bash $root/tests/model/run.sh"
)

passed=0
failed=0
for entry in "${suites[@]}"; do
  name=${entry%% *}
  command=${entry#* }
  command=${command#"${command%%[! ]*}"}
  echo "== $name: $command"

  # A suite passes when it exits 0; its own closing line, where it prints one,
  # adds its case counts.
  if $command > "$log/$name.log" 2>&1; then
    status=pass
  else
    status=fail
  fi
  tail -n 3 "$log/$name.log"
  counts=$(grep -E '^[0-9]+ passed, [0-9]+ failed' "$log/$name.log" | tail -n 1)
  if [[ -n $counts ]]; then
    read -r p _ f _ <<< "$counts"
  elif [[ $status == pass ]]; then
    p=1 f=0
  else
    p=0 f=1
  fi
  [[ $status == fail && $f == 0 ]] && f=1
  passed=$((passed + p))
  failed=$((failed + f))
done

echo "tests: $passed passed, $failed failed"
(( failed == 0 ))

#!/usr/bin/env bash
# ==============================================================================
# loop.sh    closed-loop runs and their measurements
# ==============================================================================
set -euo pipefail

# usage: loop.sh split|settle|accept|cycles|compare|transistor
#   split       the bench: band choice and fit, the settling run, the runs
#               with the DAC on and off and the two cycles runs
#   settle      the settling run alone
#   accept      the settling run beside the same case with the ring, divider
#               and dacgate clocked at the VCO rate
#   cycles      the two cycles runs alone
#   compare     the settled runs with the DAC on and off alone
#   transistor  the whole loop on transistors, 1.5 us at word B from lock
# Run through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST: signoff sim signoff/ladfrac.toml loop --corner tt.
# LOOP_MODE, when set, takes the place of the argument.

# The whole script is one function, so bash has read all of it before a run
# of many minutes starts, and an edit to this file cannot break that run.
main() {
  mode=${LOOP_MODE:-${1:-split}}
  root=$(cd "$(dirname "$0")/.." && pwd)
  dir=${SIGNOFF_DIR:?"run through signoff: signoff sim signoff/ladfrac.toml loop"}
  header=${SIGNOFF_HEADER:?}
  netlist=${SIGNOFF_NETLIST:?}
  vdd=${SIGNOFF_VDD:-1.8}
  level=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

  # ----------------------------------------------------------------------------
  # Run settings
  # ----------------------------------------------------------------------------

  # The pump code follows the logic's gain rule at the corner (fit below);
  # LOOP_ICP sets it instead.
  icp=${LOOP_ICP:-11}
  icp_a=$(awk -v c="$icp" 'BEGIN { printf "%.6e", c * 3.125e-6 }')
  c1=42.2e-12
  c2=3.5e-12
  cycles=${LOOP_CYCLES:-5}
  offset=0.5e-9
  settle_tmax=50p
  compare_length=0.7u
  word_a_hz=$(awk 'BEGIN { printf "%.6f", (13 + 47186 / 65536 + 1 / 131072) * 50e6 }')
  word_b_hz=$(awk 'BEGIN { printf "%.6f", (13 + 65169 / 65536 + 1 / 131072) * 50e6 }')

  command -v ngspice >/dev/null || fail 2 "ngspice not found"
  [ -x "$root/build/meas/ladmeas" ] || fail 2 "missing build/meas/ladmeas (make meas)"
  local lib
  for lib in loop/loop_logic.so behav/loop_behav.so; do
    [ -f "$root/build/logic/$lib" ] || fail 2 "missing build/logic/$lib (make logic)"
  done
  kit_cells

  case $mode in
    split)      run_split ;;
    settle)     characterise; fit_tuning; divider_delay; run_settle; report_settle; parameters; model_agreement ;;
    accept)     run_accept; report_accept ;;
    cycles)     fit; run_both_cycles; report_cycles ;;
    compare)    characterise; fit_tuning; divider_delay; run_compare; report_compare ;;
    transistor) fit; run_transistor ;;
    *)          fail 2 "unknown mode $mode" ;;
  esac
}

fail() {
  echo "loop: $2" >&2
  exit "$1"
}

bit() {
  if (( ($1 >> $2) & 1 )); then echo vdd; else echo vss; fi
}

calc() {
  awk "BEGIN { $1 }"
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Kit cells that the decks use and the netlist does not define
kit_cells() {
  bash "$root/benches/kit_cells.sh" "$netlist" "$dir/kit_cells.spice" \
    "$root"/benches/loop*.sp "$root"/benches/loop_stimulus.inc "$root"/spice/*.spice
}

# compose NAME TEMPLATE [KEY=VALUE ...]: writes $dir/NAME.sp from the template
# with the models, cells and stimulus ahead of it and the @KEY@ fields filled.
compose() {
  local name=$1 template=$2
  shift 2
  local deck=$dir/$name.sp
  local fields=(-e "s|\$ROOT|$root|g" -e "s|@WAVE@|$dir/$name.txt|g" -e "s|@LEVEL@|$level|g"
                -e "s|@BAND3@|$(bit "${band:-0}" 3)|; s|@BAND2@|$(bit "${band:-0}" 2)|"
                -e "s|@BAND1@|$(bit "${band:-0}" 1)|; s|@BAND0@|$(bit "${band:-0}" 0)|"
                -e "s|@ICP4@|$(bit "$icp" 4)|; s|@ICP3@|$(bit "$icp" 3)|; s|@ICP2@|$(bit "$icp" 2)|"
                -e "s|@ICP1@|$(bit "$icp" 1)|; s|@ICP0@|$(bit "$icp" 0)|")
  local pair
  for pair in "$@"; do
    fields+=(-e "s|@${pair%%=*}@|${pair#*=}|g")
  done
  {
    echo "ladfrac $name (composed by loop.sh from $(basename "$template"))"
    echo ".include $dir/kit_cells.spice"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/spice/mmd.spice"
    echo ".include $root/spice/ladfrac.spice"
    sed -e 1d "${fields[@]}" "$template"
  } > "$deck"
  if grep -q "@[A-Z0-9]*@" "$deck"; then
    fail 2 "unfilled field in $deck: $(grep -o '@[A-Z0-9]*@' "$deck" | sort -u | tr '\n' ' ')"
  fi
}

# with_stimulus NAME PARAMS: puts the parameters and the shared stimulus
# ahead of the deck's own lines
with_stimulus() {
  local deck=$dir/$1.sp
  { head -6 "$deck"; echo "$2"; cat "$root/benches/loop_stimulus.inc"; tail -n +7 "$deck"; } > "$deck.tmp"
  mv "$deck.tmp" "$deck"
}

# simulate NAME: runs $dir/NAME.sp, records its CPU time, and fails on any
# ngspice error, on a d_cosim model that did not load, and on a missing output.
simulate() {
  local name=$1
  local log=$dir/$name.log
  (cd "$dir" && /usr/bin/time -f "%U %S" -o "$name.cpu" ngspice -b "$name.sp" > "$log" 2>&1) \
    || { tail -20 "$log" >&2; fail 1 "ngspice failed on $name, see $log"; }
  local errors
  errors=$(grep -i "error\|fatal\|timestep too small\|aborted\|unable to open\|mismatched xspice\|failed to load\|no such vector\|non-existent node\|could not find\|will be ignored" "$log" || true)
  [ -z "$errors" ] || { echo "$errors" | head >&2; fail 1 "ngspice reported errors on $name, see $log"; }
}

cpu_of() {
  awk '{ printf "%.1f", $1 + $2 }' "$dir/$1.cpu"
}

ladmeas() {
  "$root/build/meas/ladmeas" "$@"
}

# value NAME FILE: the number of the line "NAME = number" in FILE
value() {
  local found
  found=$(awk -v n="$1" '$1 == n && $2 == "=" { print $3 }' "$2")
  [ -n "$found" ] || fail 1 "no $1 in $2"
  echo "$found"
}

# ------------------------------------------------------------------------------
# Band choice, fit and ring state at this corner
# ------------------------------------------------------------------------------

# band_pwl BIT: the band word's bit BIT through the sweep, band 15 until
# 225 ns and one band lower every 25 ns after that
band_pwl() {
  awk -v bit="$1" -v v="$vdd" 'BEGIN {
    prev = (int(15 / 2 ^ bit) % 2) ? v : 0
    line = "0 " prev
    for (b = 14; b >= 0; b--) {
      t = 200 + (15 - b) * 25
      level = (int(b / 2 ^ bit) % 2) ? v : 0
      line = line sprintf(" %gn %s %gn %s", t, prev, t + 0.1, level)
      prev = level
    }
    print line
  }'
}

# Band by the logic's rule, its centre at the search level (the middle
# preset level, 0.85 V) nearest word A, from one sweep of all 16 bands; the fit below then
# checks that it reaches both words.
choose_band() {
  if [ -n "${LOOP_BAND:-}" ]; then
    band=$LOOP_BAND
    return
  fi
  compose loop_bands "$root/benches/loop_bands.sp" \
    PWL3="$(band_pwl 3)" PWL2="$(band_pwl 2)" PWL1="$(band_pwl 1)" PWL0="$(band_pwl 0)"
  simulate loop_bands
  local log=$dir/loop_bands.log
  [ "$(grep -c '^band_point ' "$log")" = 16 ] || fail 1 "bands: band frequencies missing in $log"
  band=$(awk -v a="$word_a_hz" '$1 == "band_point" {
      d = log($3 / a); if (d < 0) d = -d
      if (best == "" || d < best) { best = d; choice = $2 }
    } END { print choice }' "$log")
  awk '$1 == "band_point" { printf "band%d_mhz = %.2f\n", $2, $3 / 1e6 }' "$log"
  echo "cpu_bands_s = $(cpu_of loop_bands)"
}

# Three tuning points about 0.8 V give the behavioural ring's centre and gain
# and the lock voltages of both words. The ring run settles the ring at the
# lock voltage of word B, and the divider run starts the divider and the
# dacgate on it; both states start the runs in lock.
fit() {
  fit_tuning
  fit_state
}

fit_tuning() {
  choose_band
  echo "band = $band"
  compose loop_fit "$root/benches/loop_fit.sp"
  simulate loop_fit
  local log=$dir/loop_fit.log
  [ "$(grep -c '^fit_point ' "$log")" = 3 ] || fail 1 "fit: tuning points missing in $log"
  [ "$(grep -c '^gain_point ' "$log")" = 2 ] || fail 1 "fit: gain points missing in $log"
  read -r fcentre kvf < <(awk 'BEGIN { n = 0 } $1 == "fit_point" { v[n] = $2; f[n] = $3; n++ }
    END {
      slope = (f[2] - f[0]) / (v[2] - v[0])
      printf "%.6e %.6f\n", f[1], slope / f[1]
    }' "$log")
  vmid=0.80
  vlock_a=$(calc "printf \"%.5f\", $vmid + ($word_a_hz / $fcentre - 1) / $kvf")
  vlock_b=$(calc "printf \"%.5f\", $vmid + ($word_b_hz / $fcentre - 1) / $kvf")
  echo "fit_fcentre_mhz = $(calc "printf \"%.3f\", $fcentre / 1e6")"
  echo "fit_kvf_per_v = $kvf"

  # Pump code by the logic's rule: the divider counts at the two preset
  # levels, c and l, give floor(GAIN_K (c + l) / (512 (c - l)) + 1/2) with
  # GAIN_K = 293, clamped to 1..31
  if [ -z "${LOOP_ICP:-}" ]; then
    icp=$(awk '$1 == "gain_point" { f[$2] = $3 }
      END {
        c = f["0.95"]; l = f["0.75"]
        if (c <= l) { print 31; exit }
        q = int(293 * (c + l) / (512 * (c - l)) + 0.5)
        print (q < 1 ? 1 : (q > 31 ? 31 : q))
      }' "$log")
    icp_a=$(awk -v c="$icp" 'BEGIN { printf "%.6e", c * 3.125e-6 }')
  fi
  echo "icp = $icp"
  echo "vlock_a_v = $vlock_a"
  echo "vlock_b_v = $vlock_b"
  echo "cpu_fit_s = $(cpu_of loop_fit)"

  local v
  for v in "$vlock_a" "$vlock_b"; do
    awk -v v="$v" 'BEGIN { exit !(v >= 0.45 && v <= 1.25) }' \
      || fail 1 "band $band does not reach the words at this corner: lock at $v V, outside 0.45 to 1.25 V"
  done
}

fit_state() {
  compose loop_ring "$root/benches/loop_ring.sp" VLOCK="$vlock_b" RAW="$dir/loop_ring.raw"
  simulate loop_ring
  ring_state "$dir/loop_ring.raw" > "$dir/ring_state.inc"
  [ "$(wc -l < "$dir/ring_state.inc")" -gt 50 ] || fail 1 "ring: too few nodes in $dir/loop_ring.raw"
  compose loop_divider "$root/benches/loop_divider.sp" VLOCK="$vlock_b" RAW="$dir/loop_divider.raw" \
    RINGSTATE="$dir/ring_state.inc"
  simulate loop_divider
  echo "cpu_ring_s = $(cpu_of loop_ring)"
  echo "cpu_divider_s = $(cpu_of loop_divider)"
}

# raw_values RAW: "name value" for every vector but time at the last point
# of the ASCII raw file RAW
raw_values() {
  awk '
    /^Variables:/ { vars = 1; next }
    /^Values:/ { vars = 0; values = 1; next }
    vars { name[$1] = $2; count = $1 + 1; next }
    values && NF == 2 { k = 0; value[k++] = $2; next }
    values && NF == 1 { value[k++] = $1 }
    END { for (i = 1; i < count; i++) print name[i], value[i] }' "$1"
}

# ring_state RAW: .ic lines for every node of the ring run that no source
# drives, at its last point, for the divider run
ring_state() {
  raw_values "$1" | awk '
    $1 !~ /^v\(/ || $1 ~ /#/ { next }
    {
      node = substr($1, 3, length($1) - 3)
      if (node !~ /^(vdd|vss|tune|ensrc)$/) printf ".ic v(%s)=%s\n", node, $2
    }'
}

# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

# settle_deck NAME TSTOP START UIC: the charge path on transistors with the
# ring, divider and dacgate as one phase model fitted above, with the gate's
# delays from the characterisation's divider run. The divider's delay from
# the same run is split into the model's part and the kit buffer's, about
# 150 ps, that drives div.
settle_deck() {
  local delay
  delay=$(calc "d = $div_delay_ps - 150; if (d < 1) d = 1; printf \"%.1fp\", d")
  compose "$1" "$root/benches/loop_settle.sp" LIB="$root/build/logic/behav/loop_behav.so" \
    TSTOP="$2" START="$3" UIC="$4" TMAX="$settle_tmax" \
    FCENTRE="$fcentre" KVF="$kvf" VMID="$vmid" DIVDELAY="$delay" BUFDELAY=150p \
    GATEON="${gate_on_ps}p" GATEPERIODS="$gate_periods" GATEOFF="${gate_off_ps}p"
}

# The settling run starts from the lock preset of word A (686.0 MHz) with
# the reference 5 ns late, and steps to 699.7 MHz at 1 us; lock windows
# 3.0 to 3.5 and 3.5 to 4.0 us. The loop's zero at 1/(2 pi R C1), about
# 320 kHz, leaves a tail of about 300 ppm 1.5 us after the step (model and
# transistors alike), so the windows start 2 us after it. A cold start under uic stops at about 14 ns
# with a time step too small while the bias starts, so the supply is at its
# value from t = 0 and an operating point sets every node but the preset.
run_settle() {
  local tref0
  tref0=$(calc "printf \"%.6e\", (13 + 34 / 32) / $word_a_hz + $div_delay_ps * 1e-12 + 5e-9")
  echo ".ic v(vctrl)=$vlock_a v(xcore.vc1)=$vlock_a v(ph)=0" > "$dir/loop_settle.inc"
  settle_deck loop_settle 4u "$dir/loop_settle.inc" ""
  with_stimulus loop_settle ".param tref0=$tref0 ten=1n trst=2n tstep=1u dacen=1 vstart=$vdd"
  echo "$tref0" > "$dir/loop_settle.tref0"
  simulate loop_settle
}

# The model's run of the settling deck, with the same band, pump code and
# first reference edge: the worst difference of the mean frequency over each
# reference period of the 2 us after the step, as a share of the step
model_agreement() {
  local model=$root/build/model/ladmodel wave=$dir/loop_settle.txt
  model_binary
  "$model" "$dir/model.params" settle 13 47186 13 65169 "$band" "$icp" 1e-6 2e-6 \
    "$(cat "$dir/loop_settle.tref0")" > "$dir/model_settle.log" 2>&1 \
    || { tail -5 "$dir/model_settle.log" >&2; fail 1 "the model's settling run failed"; }
  ladmeas track "$wave" --phase "v(ph)" --period 20e-9 --window 1.0e-6 3.0e-6 > "$dir/settle_track.txt"
  awk '$1 ~ /^[0-9.]+e[-+][0-9]+$/ && NF == 2' "$dir/model_settle.log" > "$dir/model_track.txt"
  [ "$(wc -l < "$dir/settle_track.txt")" = 100 ] && [ "$(wc -l < "$dir/model_track.txt")" = 100 ] \
    || fail 1 "model agreement: 100 periods expected from both runs"
  paste "$dir/settle_track.txt" "$dir/model_track.txt" | awk -v a="$word_a_hz" -v b="$word_b_hz" '
    {
      if ($1 - $3 > 1e-12 || $3 - $1 > 1e-12) { print "loop: model and run periods differ at " $1 > "/dev/stderr"; exit 1 }
      d = ($4 - $2) / (b - a) * 100; if (d < 0) d = -d
      if (d > worst) { worst = d; at = $1 }
    }
    END { printf "model_error_pct = %.3f\nmodel_error_at_us = %.3f\n", worst, at * 1e6 }'
}

report_settle() {
  local wave=$dir/loop_settle.txt
  ladmeas rate "$wave" --phase "v(ph)" --target-hz "$word_b_hz" --window 3.0e-6 3.5e-6 --window 3.5e-6 4.0e-6
  ladmeas phase "$wave" --ref "v(ref)" --div "v(div)" --level "$level" --window 3.0e-6 4.0e-6
  ladmeas ripple "$wave" --signal "v(vctrl)" --period 20e-9 --window 3.0e-6 4.0e-6

  # lead against (34/32) VCO periods, the lead at which the DAC's mean code
  # cancels the DN charge
  local lead
  lead=$(ladmeas phase "$wave" --ref "v(ref)" --div "v(div)" --level "$level" --window 3.0e-6 4.0e-6 \
    | awk '$1 == "lead_mean_ps" { print -$3 }')
  echo "lead_ratio = $(calc "printf \"%.4f\", $lead * 1e-12 / (34 / 32 / $word_b_hz)")"

  # time from the step until the mean frequency over every later 100 ns lies
  # within 0.1% of word B
  local track
  track=$(ladmeas track "$wave" --phase "v(ph)" --period 100e-9 --window 1.0e-6 4.0e-6)
  [ "$(echo "$track" | wc -l)" = 30 ] || fail 1 "settle: no frequency track from $wave"
  echo "$track" | awk -v f="$word_b_hz" 'BEGIN { last = 1.0e-6 }
    { e = $2 / f - 1; if (e < 0) e = -e; if (e > 1e-3) last = $1 + 100e-9 }
    END { printf "settle_0p1pct_us = %.2f\n", (last - 1.0e-6) * 1e6 }'
  echo "cpu_settle_s = $(cpu_of loop_settle)"
}

# ------------------------------------------------------------------------------
# The bench
# ------------------------------------------------------------------------------

# The settling run starts once the ring is fitted, with the divider's delay
# from the characterisation's divider run, and the four runs with the DAC on
# and off follow it, two at a time. The cycles runs, with the ring and
# divider runs that give their start, go beside them in a lane of their own.
run_split() {
  characterise
  fit_tuning
  cycles_lane
  divider_delay
  run_settle
  report_settle
  run_compare
  parameters
  model_agreement
  report_compare
  cycles_report
}

cycles_lane() {
  (fit_state; run_both_cycles; report_cycles) > "$dir/cycles_lane.out" 2> "$dir/cycles_lane.err" &
  cycles_pid=$!
}

cycles_report() {
  wait "$cycles_pid" || { tail -20 "$dir/cycles_lane.err" >&2; fail 1 "the cycles runs failed, see $dir/cycles_lane.err"; }
  cat "$dir/cycles_lane.out"
}

# The loop model, built once under the lock that the model bench shares
model_binary() {
  [ -z "${model_built:-}" ] || return 0
  flock "$root/build/model.lock" make -s -C "$root" build/model/ladmodel > "$dir/model_build.log" 2>&1 \
    || fail 2 "the loop model did not build, see $dir/model_build.log"
  model_built=1
}

# The divider's delay from its clock edge to div, and the gate's from the
# clock edges that start and end it, from the characterisation's divider
# run, the first of its lane
divider_delay() {
  local log=$dir/model_divider.log
  until grep -q '^divider_point ' "$log" 2>/dev/null; do
    kill -0 "$characterisation_pid" 2>/dev/null || grep -q '^divider_point ' "$log" 2>/dev/null \
      || { tail -20 "$dir/characterisation.log" >&2; fail 1 "the characterisation ended without its divider run"; }
    sleep 5
  done
  read -r div_delay_ps gate_on_ps gate_periods gate_off_ps < <(awk '$1 == "divider_point" {
      printf "%.1f %.1f %d %.1f\n", $2 * 1e12, $5 * 1e12, $6, $7 * 1e12 }' "$log") || true
  [ -n "$gate_off_ps" ] || fail 1 "no divider and gate delays in $log"
  echo "div_delay_ps = $div_delay_ps"
  echo "gate_on_ps = $gate_on_ps"
  echo "gate_off_ps = $gate_off_ps"
}

# The model bench's characterisation decks, run again in this bench's own
# folder beside the loop's runs, for the model's runs of the same cases
characterise() {
  bash "$root/benches/model.sh" parameters > "$dir/characterisation.log" 2>&1 &
  characterisation_pid=$!
}

parameters() {
  [ -z "${characterised:-}" ] || return 0
  characterised=1
  wait "$characterisation_pid" \
    || { tail -20 "$dir/characterisation.log" >&2; fail 1 "the model's characterisation failed"; }
  [ -s "$dir/model.params" ] || fail 1 "no model parameters in $dir/model.params"
  grep '^cpu_' "$dir/characterisation.log"
}

# Cycles runs in lock, and settled runs with the DAC on and off
# shellcheck source=benches/loop_cycles.sh
source "$(dirname "$0")/loop_cycles.sh"
# shellcheck source=benches/loop_dac.sh
source "$(dirname "$0")/loop_dac.sh"
# Phase model against the VCO-rate blocks
# shellcheck source=benches/loop_accept.sh
source "$(dirname "$0")/loop_accept.sh"

main "$@"; exit

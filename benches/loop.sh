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
  cycles=${LOOP_CYCLES:-10}
  offset=0.5e-9
  settle_tmax=50p
  compare_length=0.7u

  # Settling run: word A from the lock preset, settled to 0.1% by the step,
  # word B from the step, lock windows over the last microsecond
  settle_length=5u
  step_s=2.0e-6
  end_s=5.0e-6
  lock_windows=(--window 4.0e-6 4.5e-6 --window 4.5e-6 5.0e-6)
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
    cycles)     characterise; fit; run_both_cycles; report_cycles; parameters ;;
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
# Figures
# ------------------------------------------------------------------------------

# A figure is taken into a variable, checked to be a finite number and only
# then printed, so that a step that failed inside a substitution stops the
# bench instead of printing an empty or wrong figure.
is_number() {
  [[ $1 =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]
}

# set_number NAME VALUE: sets the variable NAME to VALUE, a number
set_number() {
  is_number "$2" || fail 1 "$1 is '$2', not a number"
  printf -v "$1" '%s' "$2"
}

# say NAME VALUE: the figure line of VALUE, a number
say() {
  is_number "$2" || fail 1 "figure $1 is '$2', not a number"
  echo "$1 = $2"
}

# figures FILE PREFIX NAME...: the figure lines of FILE with PREFIX before
# each name, every value a number and every NAME present
figures() {
  local file=$1 prefix=$2
  shift 2
  local name
  for name in "$@"; do
    grep -q "^$name = " "$file" || fail 1 "no $name in $file"
  done
  local line value
  while read -r line; do
    [ -n "$line" ] || continue
    [[ $line == *" = "* ]] || fail 1 "unparsed line in $file: $line"
    value=${line#* = }
    say "$prefix${line%% = *}" "$value"
  done < "$file"
}

# measure FILE COMMAND ARGS...: runs ladmeas into FILE, failing on its status
measure() {
  local file=$1
  shift
  "$root/build/meas/ladmeas" "$@" > "$file" 2> "$file.err" \
    || { cat "$file.err" >&2; fail 1 "ladmeas $1 failed on $2"; }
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
  [ "$(echo "$found" | wc -l)" = 1 ] && is_number "$found" || fail 1 "no single number $1 in $2"
  echo "$found"
}

# await LOG PATTERN: waits for a line of the characterisation's LOG. The
# characterisation writes its exit status when it ends, since a process that
# has ended stays known to kill -0 until its parent waits for it.
await() {
  until grep -q "$2" "$1" 2>/dev/null; do
    [ ! -s "$dir/characterisation.status" ] || grep -q "$2" "$1" 2>/dev/null \
      || { tail -20 "$dir/characterisation.log" >&2; fail 1 "the characterisation ended without $(basename "$1")"; }
    sleep 5
  done
}

# ------------------------------------------------------------------------------
# Band choice, fit and ring state at this corner
# ------------------------------------------------------------------------------

# bias_instance NB: the bias cell placed by its port names, nb on net NB,
# with power-down and the preset selects low. The ring runs use nb and ncp,
# not the preset level.
bias_instance() {
  local ports port line="xbias"
  ports=$(awk 'tolower($1) == ".subckt" && tolower($2) == "bias" { on = 1; for (i = 3; i <= NF; i++) print tolower($i); next }
    on && $1 == "+" { for (i = 2; i <= NF; i++) print tolower($i); next }
    on { exit }' "$netlist")
  [ -n "$ports" ] || fail 2 "no bias cell in $netlist"
  for port in $ports; do
    case $port in
      vdd)           line+=" vdd" ;;
      vss|pd|vsel*)  line+=" vss" ;;
      nb)            line+=" $1" ;;
      pb|vpre|ncp)   line+=" $port" ;;
      *)             fail 2 "bias port $port is unknown to the loop bench" ;;
    esac
  done
  echo "$line bias"
}

# One run of the ring from its operating point chooses the band by the logic's
# rule, its centre at the search level (the middle preset, 0.85 V) nearest word
# A, and then gives three tuning points about 0.85 V for the phase model's
# centre and gain, the ring's frequency at the two preset levels for the pump
# code, and the delay of the kit buffer that drives div in the settling deck.
# LOOP_BAND fixes the band instead. The ring run settles the ring at the lock
# voltage of word B, and the divider run starts the divider and the dacgate
# on it; both states start the cycles runs in lock.
fit() {
  fit_tuning
  fit_state
}

fit_tuning() {
  local fixed=${LOOP_BAND:--1}
  compose loop_fit "$root/benches/loop_fit.sp" BAND="$fixed" WORDHZ="$word_a_hz" VDD="$vdd" \
    BIAS="$(bias_instance nb)"
  simulate loop_fit
  local log=$dir/loop_fit.log
  grep -q '^band_point ' "$log" || fail 1 "fit: no band frequencies in $log"
  [ "$(grep -c '^band_chosen ' "$log")" = 1 ] || fail 1 "fit: no band chosen in $log"
  [ "$(grep -c '^fit_point ' "$log")" = 3 ] || fail 1 "fit: tuning points missing in $log"
  [ "$(grep -c '^gain_point ' "$log")" = 2 ] || fail 1 "fit: gain points missing in $log"
  [ "$(grep -c '^buffer_point ' "$log")" = 1 ] || fail 1 "fit: no divider buffer delay in $log"
  local line
  while read -r line; do
    set -- $line
    is_number "$2" && is_number "$3" || fail 1 "fit: unparsed line in $log: $line"
  done < <(grep '^band_point \|^fit_point \|^gain_point ' "$log")

  # The deck's choice, checked against the rule on the bands that it ran:
  # each band slower than the one above, and the chosen one nearest word A
  set_number band "$(awk '$1 == "band_chosen" { print $2 }' "$log")"
  local check
  check=$(awk -v a="$word_a_hz" -v fixed="$fixed" '$1 == "band_point" {
      if (n > 0 && $3 >= last) { print "band " $2 " runs no slower than the band above"; exit }
      n++; last = $3
      d = log($3 / a); if (d < 0) d = -d
      if (best == "" || d < best) { best = d; choice = $2 }
    }
    END { if (fixed < 0 && n > 0) print choice }' "$log")
  if [ "$fixed" -lt 0 ]; then
    [ "$check" = "$band" ] || fail 1 "fit: band $band chosen, but the rule on $log gives $check"
  else
    [ "$band" = "$fixed" ] || fail 1 "fit: band $band run, not the fixed band $fixed"
  fi
  local number frequency
  while read -r number frequency; do
    say "band${number}_mhz" "$(calc "printf \"%.2f\", $frequency / 1e6")"
  done < <(awk '$1 == "band_point" { print $2, $3 }' "$log")
  say band "$band"

  local values
  values=$(awk 'BEGIN { n = 0 } $1 == "fit_point" { v[n] = $2; f[n] = $3; n++ }
    END {
      slope = (f[2] - f[0]) / (v[2] - v[0])
      printf "%.6e %.6f\n", f[1], slope / f[1]
    }' "$log")
  set_number fcentre "${values% *}"
  set_number kvf "${values#* }"
  vmid=0.85
  set_number vlock_a "$(calc "printf \"%.5f\", $vmid + ($word_a_hz / $fcentre - 1) / $kvf")"
  set_number vlock_b "$(calc "printf \"%.5f\", $vmid + ($word_b_hz / $fcentre - 1) / $kvf")"
  say fit_fcentre_mhz "$(calc "printf \"%.3f\", $fcentre / 1e6")"
  say fit_kvf_per_v "$kvf"

  # Pump code by the logic's rule: the divider counts at the two preset
  # levels, c and l, give floor(GAIN_K (c + l) / (512 (c - l)) + 1/2) with
  # GAIN_K = 293, clamped to 1..31
  if [ -z "${LOOP_ICP:-}" ]; then
    set_number icp "$(awk '$1 == "gain_point" { f[$2] = $3 }
      END {
        c = f["0.95"]; l = f["0.75"]
        if (c <= l) { print 31; exit }
        q = int(293 * (c + l) / (512 * (c - l)) + 0.5)
        print (q < 1 ? 1 : (q > 31 ? 31 : q))
      }' "$log")"
    icp_a=$(awk -v c="$icp" 'BEGIN { printf "%.6e", c * 3.125e-6 }')
  fi
  say icp "$icp"
  say vlock_a_v "$vlock_a"
  say vlock_b_v "$vlock_b"

  # The kit buffer's delay from ldiv to div with the PFD on div, from an edge
  # of the phase model's shape
  set_number buffer_delay_ps "$(awk '$1 == "buffer_point" { printf "%.1f", $2 * 1e12 }' "$log")"
  calc "exit !($buffer_delay_ps > 10 && $buffer_delay_ps < 1000)" \
    || fail 1 "fit: divider buffer delay of $buffer_delay_ps ps, outside 10 to 1000 ps"
  say buffer_delay_ps "$buffer_delay_ps"
  say cpu_fit_s "$(cpu_of loop_fit)"

  local v
  for v in "$vlock_a" "$vlock_b"; do
    awk -v v="$v" 'BEGIN { exit !(v >= 0.45 && v <= 1.25) }' \
      || fail 1 "band $band does not reach the words at this corner: lock at $v V, outside 0.45 to 1.25 V"
  done
}

fit_state() {
  compose loop_ring "$root/benches/loop_ring.sp" VLOCK="$vlock_b" RAW="$dir/loop_ring.raw" \
    BIAS="$(bias_instance nb)"
  simulate loop_ring
  ring_state "$dir/loop_ring.raw" > "$dir/ring_state.inc"
  [ "$(wc -l < "$dir/ring_state.inc")" -gt 50 ] || fail 1 "ring: too few nodes in $dir/loop_ring.raw"
  compose loop_divider "$root/benches/loop_divider.sp" VLOCK="$vlock_b" RAW="$dir/loop_divider.raw" \
    RINGSTATE="$dir/ring_state.inc" BIAS="$(bias_instance nbias)"
  simulate loop_divider
  say cpu_ring_s "$(cpu_of loop_ring)"
  say cpu_divider_s "$(cpu_of loop_divider)"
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
# the same run less the kit buffer's, measured in the fit, places the
# model's edge into that buffer.
settle_deck() {
  local delay
  set_number delay "$(calc "d = $div_delay_ps - $buffer_delay_ps; if (d < 1) d = 1; printf \"%.1f\", d")"
  compose "$1" "$root/benches/loop_settle.sp" LIB="$root/build/logic/behav/loop_behav.so" \
    TSTOP="$2" START="$3" UIC="$4" TMAX="$settle_tmax" \
    FCENTRE="$fcentre" KVF="$kvf" VMID="$vmid" DIVDELAY="${delay}p" \
    GATEON="${gate_on_ps}p" GATEPERIODS="$gate_periods" GATEOFF="${gate_off_ps}p"
}

# The settling run starts from the lock preset of word A (686.0 MHz) with
# the reference 5 ns late, and steps to 699.7 MHz at 2 us, by which time the
# start's error must have settled to 0.1%. The loop's zero at 1/(2 pi R C1),
# about 320 kHz, leaves a tail of about 300 ppm 1.5 us after a step (model
# and transistors alike), so the lock windows, 4.0 to 4.5 and 4.5 to 5.0 us,
# start 2 us after it. A cold start under uic stops at about 14 ns with a
# time step too small while the bias starts, so the supply is at its value
# from t = 0 and an operating point sets every node but the preset.
run_settle() {
  local tref0
  set_number tref0 "$(calc "printf \"%.6e\", (13 + 34 / 32) / $word_a_hz + $div_delay_ps * 1e-12 + 5e-9")"
  echo ".ic v(vctrl)=$vlock_a v(xcore.vc1)=$vlock_a v(ph)=0" > "$dir/loop_settle.inc"
  settle_deck loop_settle "$settle_length" "$dir/loop_settle.inc" ""
  with_stimulus loop_settle ".param tref0=$tref0 ten=1n trst=2n tstep=$step_s dacen=1 vstart=$vdd"
  echo "$tref0" > "$dir/loop_settle.tref0"
  simulate loop_settle
}

# The model's run of the settling deck, with the same band, pump code and
# first reference edge: the worst difference of the mean frequency over each
# reference period of the 2 us after the step, as a share of the step
model_agreement() {
  local model=$root/build/model/ladmodel wave=$dir/loop_settle.txt
  model_binary
  "$model" "$dir/model.params" settle 13 47186 13 65169 "$band" "$icp" "$step_s" 2e-6 \
    "$(cat "$dir/loop_settle.tref0")" > "$dir/model_settle.log" 2>&1 \
    || { tail -5 "$dir/model_settle.log" >&2; fail 1 "the model's settling run failed"; }
  measure "$dir/settle_track.txt" track "$wave" --phase "v(ph)" --period 20e-9 \
    --window "$step_s" "$(calc "print $step_s + 2e-6")"
  awk '$1 ~ /^[0-9.]+e[-+][0-9]+$/ && NF == 2' "$dir/model_settle.log" > "$dir/model_track.txt"
  [ "$(wc -l < "$dir/settle_track.txt")" = 100 ] && [ "$(wc -l < "$dir/model_track.txt")" = 100 ] \
    || fail 1 "model agreement: 100 periods expected from both runs"
  local result
  result=$(paste "$dir/settle_track.txt" "$dir/model_track.txt" | awk -v a="$word_a_hz" -v b="$word_b_hz" '
    {
      if ($1 - $3 > 1e-12 || $3 - $1 > 1e-12) { print "periods differ at " $1; exit 1 }
      d = ($4 - $2) / (b - a) * 100; if (d < 0) d = -d
      if (d > worst) { worst = d; at = $1 }
    }
    END { printf "%.3f %.3f\n", worst, at * 1e6 }') || fail 1 "model agreement: $result"
  say model_error_pct "${result% *}"
  say model_error_at_us "${result#* }"
}

# gate_pulses WAVE T0 T1: the DAC gate's pulses over the window, one for
# each divider edge, and those shorter than half a VCO period, which the
# dacgate never makes
gate_pulses() {
  local divs
  measure "$1.pulses" pulses "$1" --signal "v(gate)" --level "$level" \
    --shorter-than "$(calc "print 0.5 / $word_b_hz")" --window "$2" "$3"
  set_number divs "$(ladmeas edges "$1" "v(div)" --level "$level" | awk -v t0="$2" -v t1="$3" '$1 >= t0 && $1 <= t1' | wc -l)"
  local pulses brief
  set_number pulses "$(value pulses "$1.pulses")"
  set_number brief "$(value short_pulses "$1.pulses")"
  (( pulses - brief >= divs - 1 && pulses - brief <= divs + 1 && divs > 10 )) \
    || fail 1 "$((pulses - brief)) DAC gate pulses against $divs divider edges in $1"
  say gate_pulses "$pulses"
  say gate_short_pulses "$brief"
}

report_settle() {
  local wave=$dir/loop_settle.txt
  measure "$dir/settle.rate" rate "$wave" --phase "v(ph)" --target-hz "$word_b_hz" "${lock_windows[@]}"
  figures "$dir/settle.rate" "" window1_ppm window2_ppm lock_ppm
  measure "$dir/settle.phase" phase "$wave" --ref "v(ref)" --div "v(div)" --level "$level" \
    --window 4.0e-6 "$end_s"
  figures "$dir/settle.phase" "" lead_mean_ps phase_rms_ps ref_edges
  measure "$dir/settle.ripple" ripple "$wave" --signal "v(vctrl)" --period 20e-9 --window 4.0e-6 "$end_s"
  figures "$dir/settle.ripple" "" ripple_mv mean_v

  # lead against (34/32) VCO periods, the lead at which the DAC's mean code
  # cancels the DN charge
  local lead
  set_number lead "$(value lead_mean_ps "$dir/settle.phase")"
  say lead_ratio "$(calc "printf \"%.4f\", -($lead) * 1e-12 / (34 / 32 / $word_b_hz)")"

  # The start's phase error must have settled to 0.1% of word A by the step,
  # on the mean frequency over 16 reference periods as the loop model times
  # settling, and the step is timed the same way.
  measure "$dir/settle.start" settle "$wave" --phase "v(ph)" --target-hz "$word_a_hz" --period 20e-9 \
    --average 16 --tolerance 1e-3 --window 0 "$step_s"
  [ "$(value settled "$dir/settle.start")" = 1 ] \
    || fail 1 "settle: the start's phase error has not settled to 0.1% by the step at $step_s s"
  say start_settle_us "$(calc "printf \"%.3f\", $(value settle_s "$dir/settle.start") * 1e6")"
  measure "$dir/settle.step" settle "$wave" --phase "v(ph)" --target-hz "$word_b_hz" --period 20e-9 \
    --average 16 --tolerance 1e-3 --window "$step_s" "$end_s"
  [ "$(value settled "$dir/settle.step")" = 1 ] || fail 1 "settle: the step has not settled to 0.1% by $end_s s"
  say settle_0p1pct_us "$(calc "printf \"%.3f\", $(value settle_s "$dir/settle.step") * 1e6")"

  gate_pulses "$wave" 0 "$end_s"
  say cpu_settle_s "$(cpu_of loop_settle)"
}

# ------------------------------------------------------------------------------
# The bench
# ------------------------------------------------------------------------------

# The settling run starts once the ring is fitted, with the divider's delay
# from the characterisation's divider run. The runs with the DAC on and off
# at word A go beside it in a lane of their own once the characterisation
# has ended, and those at word B, whose operating points start from word
# A's, follow it. The cycles runs, with the ring and divider runs that give
# their start, go in a third lane.
#
# The runs with the DAC on and off, about 15 minutes of CPU a corner, go into
# the bench at tt alone, so that CI keeps within its time. At ss and ff they
# are the make target loop-dac-compare, whose figures are recorded.
run_split() {
  local compare=0
  [ "${SIGNOFF_CORNER:-}" != tt ] || compare=1
  characterise
  fit_tuning
  cycles_lane
  divider_delay
  if (( compare )); then
    (await "$dir/characterisation.status" '^0$'; compare_word a) > "$dir/compare_a.out" 2>&1 &
    local compare_pid=$!
  fi
  run_settle
  report_settle
  if (( compare )); then
    wait "$compare_pid" || { tail -20 "$dir/compare_a.out" >&2; fail 1 "the runs at word A with the DAC on and off failed"; }
    compare_word b a
  fi
  parameters
  model_agreement
  if (( compare )); then
    report_compare
  else
    echo "the runs with the DAC on and off are run at tt; at ${SIGNOFF_CORNER:-this corner} they are the make target loop-dac-compare"
  fi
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
  local log=$dir/model_divider.log values
  await "$log" '^divider_point '
  values=$(awk '$1 == "divider_point" {
      printf "%.1f %.1f %d %.1f\n", $2 * 1e12, $5 * 1e12, $6, $7 * 1e12 }' "$log")
  read -r div_delay_ps gate_on_ps gate_periods gate_off_ps <<< "$values"
  set_number div_delay_ps "$div_delay_ps"
  set_number gate_on_ps "$gate_on_ps"
  set_number gate_periods "${gate_periods:-}"
  set_number gate_off_ps "${gate_off_ps:-}"
  say div_delay_ps "$div_delay_ps"
  say gate_on_ps "$gate_on_ps"
  say gate_off_ps "$gate_off_ps"
}

# C1 and C2 at the corner, as the characterisation's filter run measures
# them for the model
filter_values() {
  local log=$dir/model_filter.log values
  await "$log" '^filter_point '
  values=$(awk '$1 == "filter_point" { print $3, $4 }' "$log")
  set_number c1 "${values% *}"
  set_number c2 "${values#* }"
  calc "exit !($c1 > 20e-12 && $c1 < 80e-12 && $c2 > 1e-12 && $c2 < 8e-12)" \
    || fail 1 "filter: C1 of $c1 F and C2 of $c2 F in $log lie far from the design"
}

# The model bench's characterisation decks, run again in this bench's own
# folder beside the loop's runs, for the model's runs of the same cases
characterise() {
  rm -f "$dir/characterisation.status"
  (status=0
   bash "$root/benches/model.sh" parameters > "$dir/characterisation.log" 2>&1 || status=$?
   echo "$status" > "$dir/characterisation.status") &
  characterisation_pid=$!
}

parameters() {
  [ -z "${characterised:-}" ] || return 0
  characterised=1
  wait "$characterisation_pid" || true
  [ "$(cat "$dir/characterisation.status" 2>/dev/null)" = 0 ] \
    || { tail -20 "$dir/characterisation.log" >&2; fail 1 "the model's characterisation failed"; }
  [ -s "$dir/model.params" ] || fail 1 "no model parameters in $dir/model.params"
  grep '^cpu_' "$dir/characterisation.log" > "$dir/characterisation.cpu" || true
  figures "$dir/characterisation.cpu" "" cpu_characterisation_s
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

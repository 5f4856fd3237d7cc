#!/usr/bin/env bash
# ==============================================================================
# loop.sh    closed-loop runs and their measurements
# ==============================================================================
set -euo pipefail

# usage: loop.sh split|transistor|behavioural|cycles
#   split        settling run (charge path on transistors, the blocks clocked
#                at the VCO rate behavioural and fitted here) beside ten
#                reference cycles on transistors from a lock preset
#   transistor   the whole 4 us run on transistors
#   behavioural  the whole 4 us run on behavioural blocks
#   cycles       the transistor cycles run alone (LOOP_CYCLES long)
#   compare      two 2 us settling runs at word B, with the DAC on and off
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
  kit=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
  vdd=${SIGNOFF_VDD:-1.8}

  # ----------------------------------------------------------------------------
  # Run settings
  # ----------------------------------------------------------------------------

  # Band 13 holds 686 MHz at 0.88 V and 699.7 MHz at 0.92 V at tt (vco bench).
  # Kvco/f there is 0.54 per volt, not the plan's 0.375, so pump code 11
  # (34.4 uA) keeps Icp.R.Kvco/N near its planned value.
  dacen=${LOOP_DACEN:-1}
  band=${LOOP_BAND:-13}
  icp=${LOOP_ICP:-11}
  cycles=${LOOP_CYCLES:-10}
  offset=${LOOP_OFFSET:-0.5e-9}
  word_a_hz=$(awk 'BEGIN { printf "%.6f", (13 + 47186 / 65536 + 1 / 131072) * 50e6 }')
  word_b_hz=$(awk 'BEGIN { printf "%.6f", (13 + 65169 / 65536 + 1 / 131072) * 50e6 }')

  command -v ngspice >/dev/null || fail 2 "ngspice not found"
  [ -x "$root/build/meas/ladmeas" ] || fail 2 "missing build/meas/ladmeas (make meas)"
  kit_cells

  case $mode in
    split)       run_split ;;
    transistor)  run_whole transistor ;;
    behavioural) run_whole behavioural ;;
    cycles)      fit; run_start; run_cycles ;;
    compare)     fit; run_start; run_compare ;;
    *)           fail 2 "unknown mode $mode" ;;
  esac
}

fail() {
  echo "loop: $2" >&2
  exit "$1"
}

bit() {
  if (( ($1 >> $2) & 1 )); then echo vdd; else echo vss; fi
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Kit cells that the decks use and the netlist does not define
kit_cells() {
  local used defined
  used=$(cat "$root"/benches/loop*.sp "$root"/benches/loop_stimulus.inc "$root"/spice/*.spice \
         | grep -ohi 'sky130_fd_sc_hd__[a-z0-9_]*' | tr 'A-Z' 'a-z' | sort -u | tr '\n' ' ')
  defined=$(awk 'tolower($1) == ".subckt" { print tolower($2) }' "$netlist" | tr '\n' ' ')
  awk -v cells="$used" -v skip="$defined" '
    BEGIN {
      n = split(cells, list, " "); for (i = 1; i <= n; i++) want[list[i]] = 1
      n = split(skip, list, " "); for (i = 1; i <= n; i++) delete want[list[i]]
    }
    tolower($1) == ".subckt" { keep = (tolower($2) in want) }
    keep { print }
    tolower($1) == ".ends" { keep = 0 }
  ' "$kit" > "$dir/kit_cells.spice"
}

# compose NAME TEMPLATE [KEY=VALUE ...]: writes $dir/NAME.sp from the template
# with the models, cells and stimulus ahead of it and the @KEY@ fields filled.
compose() {
  local name=$1 template=$2
  shift 2
  local deck=$dir/$name.sp
  local fields=(-e "s|\$ROOT|$root|g" -e "s|@WAVE@|$dir/$name.txt|g"
                -e "s|@BAND3@|$(bit "$band" 3)|; s|@BAND2@|$(bit "$band" 2)|"
                -e "s|@BAND1@|$(bit "$band" 1)|; s|@BAND0@|$(bit "$band" 0)|"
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

# simulate NAME: runs $dir/NAME.sp, records its CPU time, and fails on any
# ngspice error, on a d_cosim model that did not load, and on a missing output.
simulate() {
  local name=$1
  local log=$dir/$name.log
  (cd "$dir" && /usr/bin/time -f "%U %S" -o "$name.cpu" ngspice -b "$name.sp" > "$log" 2>&1) \
    || { tail -20 "$log" >&2; fail 1 "ngspice failed on $name, see $log"; }
  local errors
  errors=$(grep -i "error\|fatal\|timestep too small\|aborted\|unable to open\|mismatched xspice\|failed to load\|no such vector\|non-existent node" "$log" || true)
  [ -z "$errors" ] || { echo "$errors" | head >&2; fail 1 "ngspice reported errors on $name, see $log"; }
}

cpu_of() {
  awk '{ printf "%.1f", $1 + $2 }' "$dir/$1.cpu"
}

ladmeas() {
  "$root/build/meas/ladmeas" "$@"
}

# ------------------------------------------------------------------------------
# Fit of the ring and the bias at this corner
# ------------------------------------------------------------------------------

# Three tuning points about 0.9 V in the lock band give the behavioural
# ring's centre and gain, and the lock voltages of both words.
fit() {
  compose loop_fit "$root/benches/loop_fit.sp" LEVEL="$(awk -v v="$vdd" 'BEGIN { print v / 2 }')"
  simulate loop_fit
  local log=$dir/loop_fit.log
  [ "$(grep -c '^fit_point ' "$log")" = 3 ] || fail 1 "fit: tuning points missing in $log"
  read -r fcentre kvf < <(awk 'BEGIN { n = 0 } $1 == "fit_point" { v[n] = $2; f[n] = $3; n++ }
    END {
      slope = (f[2] - f[0]) / (v[2] - v[0])
      printf "%.6e %.6f\n", f[1], slope / f[1]
    }' "$log")
  vmid=0.90
  vlock_a=$(awk -v f="$word_a_hz" -v c="$fcentre" -v k="$kvf" -v m="$vmid" 'BEGIN { printf "%.4f", m + (f / c - 1) / k }')
  vlock_b=$(awk -v f="$word_b_hz" -v c="$fcentre" -v k="$kvf" -v m="$vmid" 'BEGIN { printf "%.4f", m + (f / c - 1) / k }')
  echo "fit_fcentre_mhz = $(awk -v c="$fcentre" 'BEGIN { printf "%.3f", c / 1e6 }')"
  echo "fit_kvf_per_v = $kvf"
  echo "vlock_a_v = $vlock_a"
  echo "vlock_b_v = $vlock_b"
  echo "cpu_fit_s = $(cpu_of loop_fit)"

  # Settled bias and DAC reference, for the runs that start in lock
  compose loop_bias "$root/benches/loop_bias.sp" VLOCK="$vlock_b"
  simulate loop_bias
  read -r nb_v pb_v dacref_v < <(awk '$1 == "bias_point" { print $2, $3, $4 }' "$dir/loop_bias.log")
  [ -n "${dacref_v:-}" ] || fail 1 "bias: no operating point in $dir/loop_bias.log"
  echo "nb_v = $nb_v"
  echo "dacref_v = $dacref_v"

  # Without the band search the run keeps band 13, which must reach both
  # words inside the tuning range of 0.45 to 1.25 V.
  local v
  for v in "$vlock_a" "$vlock_b"; do
    awk -v v="$v" 'BEGIN { exit !(v >= 0.45 && v <= 1.25) }' \
      || fail 1 "band $band does not reach the words at this corner: lock at $v V, outside 0.45 to 1.25 V"
  done
}

# ------------------------------------------------------------------------------
# Whole runs: 686.0 MHz, a 2% step at 1 us, lock windows from 3 to 4 us
# ------------------------------------------------------------------------------

# whole_params KIND VCTRL0: parameter line of a 4 us run
whole_params() {
  echo ".param tref0=27.3n ten=15n trst=2n tstep=1u dacen=$dacen"
  case $1 in
    transistor) echo ".ic v(xtop.vctrl)=$2 v(xtop.xcore.vc1)=$2" ;;
    settle)     echo ".ic v(vctrl)=$2 v(xcore.vc1)=$2" ;;
    *)          echo ".ic v(vctrl)=$2 v(vc1)=$2" ;;
  esac
}

run_whole() {
  local kind=$1 vctrl0=${LOOP_VCTRL0:-0.879}
  local template=$root/benches/loop.sp lib=$root/build/logic/loop/loop_logic.so
  local vctrl_name="v(xtop.vctrl)" power=power
  if [ "$kind" = behavioural ]; then
    template=$root/benches/loop_behavioural.sp
    lib=$root/build/logic/behav/loop_behav.so
    vctrl_name="v(vctrl)" power=nopower
  fi
  [ -f "$lib" ] || fail 2 "missing $lib (make logic)"
  compose "loop_$kind" "$template" LIB="$lib" TSTOP=4u
  with_stimulus "loop_$kind" "$(whole_params "$kind" "$vctrl0")"
  simulate "loop_$kind"
  echo "cpu_s = $(cpu_of "loop_$kind")"
  bash "$root/benches/loop_measure.sh" "$dir/loop_$kind.txt" "$power" "$vctrl_name"
}

# with_stimulus NAME PARAMS: puts the parameters and the shared stimulus
# ahead of the deck's own lines
with_stimulus() {
  local deck=$dir/$1.sp
  { head -6 "$deck"; echo "$2"; cat "$root/benches/loop_stimulus.inc"; tail -n +7 "$deck"; } > "$deck.tmp"
  mv "$deck.tmp" "$deck"
}

# ------------------------------------------------------------------------------
# Split run
# ------------------------------------------------------------------------------

run_settle() {
  local lib=$root/build/logic/behav/loop_behav.so
  [ -f "$lib" ] || fail 2 "missing $lib (make logic)"
  # The behavioural divider's output passes a bridge and a kit clkbuf_4,
  # about 150 ps, which its model delay leaves out.
  local delay
  delay=$(awk -v d="$div_delay_ps" 'BEGIN { d -= 150; if (d < 1) d = 1; printf "%.0fp", d }')
  compose loop_settle "$root/benches/loop_settle.sp" LIB="$lib" TSTOP=4u \
    FCENTRE="$fcentre" KVF="$kvf" VMID="$vmid" DIVDELAY="$delay"
  with_stimulus loop_settle "$(whole_params settle "$vlock_a")"
  simulate loop_settle
}

# Preset of a run started in lock: the settled bias and DAC reference, and
# vctrl and vc1 at the lock voltage of word B
lock_preset() {
  echo ".ic v(xtop.vctrl)=$vlock_b v(xtop.xcore.vc1)=$vlock_b v(xtop.nb)=$nb_v v(xtop.xcore.pb)=$pb_v v(xtop.xcore.dacref)=$dacref_v"
}

# The start run: the whole loop on transistors with word B from the start,
# preset as in lock, the ring and pump enabled at 15 ns, and no reference
# edge. It gives the first divider edge after 50 ns, by which time the
# divider has loaded its modulus register, and the divider's delay from its
# clock edge.
run_start() {
  local lib=$root/build/logic/loop/loop_logic.so
  [ -f "$lib" ] || fail 2 "missing $lib (make logic)"
  compose loop_start "$root/benches/loop.sp" LIB="$lib" TSTOP=80n
  with_stimulus loop_start ".param tref0=1u ten=15n trst=2n tstep=0 dacen=$dacen
$(lock_preset)"
  simulate loop_start

  local level wave=$dir/loop_start.txt
  level=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
  first=$(ladmeas edges "$wave" "v(div)" --level "$level" | awk '$1 > 50e-9 { print; exit }')
  [ -n "$first" ] || fail 1 "start: no divider edge between 50 and 80 ns"
  div_delay_ps=$(ladmeas edges "$wave" "v(xtop.clkd)" --level "$level" \
    | awk -v t="$first" '$1 < t { last = $1 } END { if (last != "") printf "%.1f", (t - last) * 1e12 }')
  [ -n "$div_delay_ps" ] || fail 1 "start: no clock edge before the divider edge"
  echo "div_delay_ps = $div_delay_ps"
}

# Ten reference cycles on transistors, started as the start run. The
# reference starts where lock puts it, (34/32) VCO periods after that
# divider edge, plus an offset (0.5 ns unless LOOP_OFFSET says otherwise),
# so the divider leads by more than in lock and the loop must pull vctrl
# down.
run_cycles() {
  local lib=$root/build/logic/loop/loop_logic.so
  tref0=$(awk -v t="$first" -v f="$word_b_hz" -v d="$offset" 'BEGIN { printf "%.4e", t + 34 / 32 / f + d }')
  tstop=$(awk -v t="$tref0" -v n="$cycles" 'BEGIN { printf "%.4e", t + (n + 1) * 20e-9 + 2e-9 }')
  compose loop_cycles "$root/benches/loop.sp" LIB="$lib" TSTOP="$tstop"
  with_stimulus loop_cycles ".param tref0=$tref0 ten=15n trst=2n tstep=0 dacen=$dacen
$(lock_preset)"
  simulate loop_cycles

  # The first cycle after the reference starts is left out of each figure.
  local wave=$dir/loop_cycles.txt level t0 t1
  level=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
  t0=$(awk -v t="$tref0" 'BEGIN { printf "%.4e", t + 20e-9 }')
  t1=$(awk -v t="$tref0" -v n="$cycles" 'BEGIN { printf "%.4e", t + (n + 1) * 20e-9 }')
  ladmeas count "$wave" --clock "v(xtop.clkd)" --div "v(div)" --word "v(p4),v(p3),v(p2),v(p1),v(p0)" \
    --level "$level" --window "$t0" "$t1"
  ladmeas power "$wave" --voltage "v(vdd)" --current "i(vsup)" --window "$t0" "$t1"
  ladmeas change "$wave" --signal "v(xtop.xcore.vc1)" --window "$t0" "$t1" | sed 's/^change_mv/correction_mv/'
  ladmeas phase "$wave" --ref "v(ref)" --div "v(div)" --level "$level" --window "$t0" "$t1" \
    | sed 's/^/cycles_/'
  ladmeas tie "$wave" --signal "v(clk_out)" --level "$level" --window "$t0" "$t1" | sed 's/^/cycles_/'
  echo "cpu_cycles_s = $(awk '{ s += $1 + $2 } END { printf "%.1f", s }' "$dir/loop_start.cpu" "$dir/loop_cycles.cpu")"
}

# The DAC's effect on the phase error at the PFD: the settling run held at
# word B from a lock preset (vctrl, vc1 and the settled bias and DAC
# reference), 2 us with the DAC enabled and disabled, measured over the second
# microsecond.
run_compare() {
  local lib=$root/build/logic/behav/loop_behav.so delay state pids=()
  delay=$(awk -v d="$div_delay_ps" 'BEGIN { d -= 150; if (d < 1) d = 1; printf "%.0fp", d }')
  for state in 1 0; do
    compose "loop_dac$state" "$root/benches/loop_settle.sp" LIB="$lib" TSTOP=2u \
      FCENTRE="$fcentre" KVF="$kvf" VMID="$vmid" DIVDELAY="$delay"
    with_stimulus "loop_dac$state" ".param tref0=27.3n ten=15n trst=2n tstep=0 dacen=$state
.ic v(vctrl)=$vlock_b v(xcore.vc1)=$vlock_b v(nb)=$nb_v v(xcore.pb)=$pb_v v(xcore.dacref)=$dacref_v"
    simulate "loop_dac$state" &
    pids+=($!)
  done
  wait "${pids[0]}" && wait "${pids[1]}" || fail 1 "compare: a settling run failed"

  local level
  level=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
  for state in 1 0; do
    local name=dac_on
    [ "$state" = 1 ] || name=dac_off
    ladmeas phase "$dir/loop_dac$state.txt" --ref "v(ref)" --div "v(div)" --level "$level" \
      --window 1e-6 2e-6 | sed "s/^/${name}_/"
    ladmeas tie "$dir/loop_dac$state.txt" --signal "v(clk_out)" --level "$level" \
      --window 1e-6 2e-6 | sed "s/^/${name}_/"
    ladmeas ripple "$dir/loop_dac$state.txt" --signal "v(vctrl)" --period 20e-9 \
      --window 1e-6 2e-6 | sed "s/^/${name}_/"
  done
}

run_split() {
  fit
  run_start

  # The settling run and the transistor cycles run side by side
  local settle_status=0 cycles_status=0
  run_settle > "$dir/settle.out" 2>&1 &
  local settle_pid=$!
  run_cycles > "$dir/cycles.out" 2>&1 || cycles_status=$?
  wait "$settle_pid" || settle_status=$?
  cat "$dir/cycles.out"
  (( cycles_status == 0 )) || fail 1 "cycles run failed"
  (( settle_status == 0 )) || { cat "$dir/settle.out" >&2; fail 1 "settling run failed"; }

  echo "cpu_settle_s = $(cpu_of loop_settle)"
  bash "$root/benches/loop_measure.sh" "$dir/loop_settle.txt" nopower "v(vctrl)"

  # A lead 0.5 ns over lock must lower vc1 over the cycles.
  awk '$1 == "correction_mv" { print "correction_ok = " ($3 < 0 ? 1 : 0) }' "$dir/cycles.out"
}

main "$@"

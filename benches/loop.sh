#!/usr/bin/env bash
# ==============================================================================
# loop.sh    closed-loop runs and their measurements
# ==============================================================================
set -euo pipefail

# The whole script is one function, so bash has read all of it before a run
# of many minutes starts, and an edit to this file cannot break that run.
main() {

# usage: loop.sh [transistor|behavioural]   (run through signoff sim or run)
mode=${1:-transistor}
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:?"run through signoff: signoff sim signoff/ladfrac.toml loop"}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
kit=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

# Band 13 holds 686 MHz at 0.88 V and 699.7 MHz at 0.92 V at tt (vco
# bench). Kvco/f there is 0.54 per volt, not the plan's 0.375, so pump code
# 11 (34.4 uA) keeps Icp.R.Kvco/N at its planned value.
dacen=${LOOP_DACEN:-1}
band=${LOOP_BAND:-13}
icp=${LOOP_ICP:-11}
vctrl0=${LOOP_VCTRL0:-0.879}
tref0=${LOOP_TREF0:-7.3n}
trst=${LOOP_TRST:-2n}
tstep=${LOOP_TSTEP:-1u}
tstop=${LOOP_TSTOP:-4u}

case $mode in
  transistor)  template=$root/benches/loop.sp;             lib=$root/build/logic/loop/loop_logic.so ;;
  behavioural) template=$root/benches/loop_behavioural.sp; lib=$root/build/logic/behav/loop_behav.so ;;
  *) echo "loop: unknown mode $mode" >&2; exit 2 ;;
esac
[ -f "$lib" ] || { echo "loop: missing $lib (make logic)" >&2; exit 2; }
command -v ngspice >/dev/null || { echo "loop: ngspice not found" >&2; exit 2; }

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

bit() { if (( ($1 >> $2) & 1 )); then echo vdd; else echo vss; fi; }

deck=$dir/loop_$mode.sp
wave=$dir/loop_$mode.txt
log=$dir/loop_$mode.log
{
  echo "ladfrac closed loop, $mode (composed by loop.sh)"
  echo ".include $header"
  if [ "$mode" = transistor ]; then
    echo ".include $netlist"
    echo ".include $root/spice/mmd.spice"
    echo ".include $root/spice/ladfrac.spice"
    echo ".ic v(xtop.xcore.vctrl)=$vctrl0 v(xtop.xcore.vc1)=$vctrl0"
  else
    echo ".ic v(vctrl)=$vctrl0 v(vc1)=$vctrl0"
  fi
  echo ".param tref0=$tref0 trst=$trst tstep=$tstep dacen=$dacen"
  sed -e 1d -e "s|\$ROOT|$root|g" \
      -e "s|@BAND3@|$(bit "$band" 3)|; s|@BAND2@|$(bit "$band" 2)|" \
      -e "s|@BAND1@|$(bit "$band" 1)|; s|@BAND0@|$(bit "$band" 0)|" \
      -e "s|@ICP4@|$(bit "$icp" 4)|; s|@ICP3@|$(bit "$icp" 3)|; s|@ICP2@|$(bit "$icp" 2)|" \
      -e "s|@ICP1@|$(bit "$icp" 1)|; s|@ICP0@|$(bit "$icp" 0)|" \
      -e "s|@LIB@|$lib|; s|@TSTOP@|$tstop|; s|@WAVE@|$wave|" \
      "$template"
} > "$deck.body"

# Kit cells that the deck instantiates and the netlist does not define
used=$(cat "$deck.body" "$netlist" "$root"/spice/*.spice | grep -ohi 'sky130_fd_sc_hd__[a-z0-9_]*' \
       | tr 'A-Z' 'a-z' | sort -u | tr '\n' ' ')
awk -v cells="$used" '
  BEGIN { n = split(cells, list, " "); for (i = 1; i <= n; i++) want[list[i]] = 1 }
  tolower($1) == ".subckt" { keep = (tolower($2) in want) }
  keep { print }
  tolower($1) == ".ends" { keep = 0 }
' "$kit" > "$dir/kit_cells.spice"
grep -qi '^\.subckt' "$dir/kit_cells.spice" || { echo "loop: no kit cells found" >&2; exit 2; }
sed "2i .include $dir/kit_cells.spice" "$deck.body" > "$deck"

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

cd "$dir"
/usr/bin/time -f "%U %S" -o "loop_$mode.cpu" ngspice -b "$deck" > "$log" 2>&1 || {
  echo "loop: ngspice failed, see $log" >&2; tail -20 "$log" >&2; exit 1; }

errors=$(grep -i "error\|fatal\|timestep too small\|aborted\|unable to open\|mismatched xspice\|failed to load" "$log" || true)
[ -z "$errors" ] || { echo "loop: ngspice reported errors, see $log" >&2; echo "$errors" | head >&2; exit 1; }
[ -s "$wave" ] || { echo "loop: no waveform written" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

awk '{ printf "cpu_s = %.1f\n", $1 + $2 }' "loop_$mode.cpu"
if [ "$mode" = transistor ]; then
  bash "$root/benches/loop_measure.sh" "$wave" power
else
  bash "$root/benches/loop_measure.sh" "$wave" nopower
fi
}

main "$@"

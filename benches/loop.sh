#!/usr/bin/env bash
# ==============================================================================
# loop.sh    transistor loop run and its measurements
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:?"run through signoff: signoff sim signoff/ladfrac.toml loop"}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
kit=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vvp=$root/build/logic/loop_logic.vvp
ladmeas=$root/build/meas/ladmeas

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

# Band 12 holds 686 and 699.7 MHz near mid-range at tt; see the vco bench.
dacen=${LOOP_DACEN:-1}
band=${LOOP_BAND:-12}
vctrl0=${LOOP_VCTRL0:-0.80}
tref0=${LOOP_TREF0:-7.3n}
trst=${LOOP_TRST:-2n}
tstep=${LOOP_TSTEP:-1u}
tstop=${LOOP_TSTOP:-4u}
window1="3.0e-6 3.5e-6"
window2="3.5e-6 4.0e-6"
target_hz=$(awk 'BEGIN { printf "%.6f", (13 + 65169/65536 + 1/131072) * 50e6 }')

for tool in "$vvp" "$ladmeas"; do
  [ -x "$tool" ] || [ -f "$tool" ] || { echo "loop: missing $tool (make logic meas)" >&2; exit 2; }
done
command -v ngspice >/dev/null || { echo "loop: ngspice not found" >&2; exit 2; }

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

bit() { if (( ($1 >> $2) & 1 )); then echo vdd; else echo vss; fi; }

deck=$dir/loop_run.sp
wave=$dir/loop_wave.txt
{
  echo "ladfrac closed loop on transistors (composed by loop.sh)"
  echo ".include $header"
  echo ".include $netlist"
  echo ".include $root/spice/mmd.spice"
  echo ".include $root/spice/ladfrac.spice"
  echo ".param tref0=$tref0 trst=$trst tstep=$tstep dacen=$dacen"
  echo ".ic v(xcore.vctrl)=$vctrl0 v(xcore.vc1)=$vctrl0"
  sed -e 1d \
      -e "s|@BAND3@|$(bit "$band" 3)|; s|@BAND2@|$(bit "$band" 2)|" \
      -e "s|@BAND1@|$(bit "$band" 1)|; s|@BAND0@|$(bit "$band" 0)|" \
      -e "s|@VVP@|$vvp|; s|@TSTOP@|$tstop|; s|@WAVE@|$wave|" \
      "$root/benches/loop.sp"
} > "$deck.body"

# Kit cells that the deck instantiates and the netlist does not define
awk -v cells="$(grep -ohi 'sky130_fd_sc_hd__[a-z0-9_]*' "$deck.body" "$netlist" "$root/spice/mmd.spice" | tr 'A-Z' 'a-z' | sort -u | tr '\n' ' ')" '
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
/usr/bin/time -f "%U %S" -o loop_cpu.txt ngspice -b "$deck" > loop_run.log 2>&1 || {
  echo "loop: ngspice failed, see $dir/loop_run.log" >&2; tail -20 loop_run.log >&2; exit 1; }
grep -qi "^error\|fatal\|timestep too small\|aborted" loop_run.log && {
  echo "loop: ngspice reported an error, see $dir/loop_run.log" >&2
  grep -i "^error\|fatal\|timestep too small\|aborted" loop_run.log | head >&2; exit 1; }
[ -s "$wave" ] || { echo "loop: no waveform written" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

awk '{ printf "cpu_s = %.1f\n", $1 + $2 }' loop_cpu.txt
# shellcheck disable=SC2086
"$ladmeas" lock "$wave" --signal "v(clk_out)" --level "$(awk -v v="${SIGNOFF_VDD:-1.8}" 'BEGIN{print v/2}')" \
  --target-hz "$target_hz" --window $window1 --window $window2
"$ladmeas" power "$wave" --voltage "v(vdd)" --current "i(vsup)" --window ${window1% *} ${window2#* }

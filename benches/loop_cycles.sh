#!/usr/bin/env bash
# ==============================================================================
# loop_cycles.sh    cycles runs in lock, sourced by loop.sh
# ==============================================================================

# The DAC's output current: the drain currents of its devices whose drain is
# out, named as ngspice names the kit transistor inside each instance
dac_currents() {
  local list
  list=$(awk 'tolower($1) ~ /^x/ && tolower($2) == "out" && tolower($6) ~ /^sky130_fd_pr__/ {
      printf "@m.xtop.xcore.xdac.%s.m%s[id]\n", tolower($1), tolower($6)
    }' "$root/spice/dac.spice")
  [ -n "$list" ] || fail 1 "no device of spice/dac.spice has its drain on out"
  echo "$list"
}

# run_cycles NAME OFFSET: cycles runs from lock at word B, with the reference
# OFFSET later than lock puts it, so a positive offset makes the divider lead
# by that much more and the loop must pull vctrl down. Lock puts the reference
# (34/32) VCO periods after the first divider edge. An edge before that one
# gets its reference a period earlier, so no edge waits a whole cycle.
run_cycles() {
  local name=$1 shift_s=$2 count=${3:-$cycles}
  tref0=$(calc "printf \"%.6e\", $first + 34 / 32 / $word_b_hz + $shift_s")
  local tsource=$tref0
  (( early_edge == 0 )) || tsource=$(calc "printf \"%.6e\", $tref0 - 20e-9")
  local tstop code="v(xtop.code6) v(xtop.code5) v(xtop.code4) v(xtop.code3) v(xtop.code2) v(xtop.code1) v(xtop.code0)"
  tstop=$(calc "printf \"%.6e\", $tref0 + ($count + 1) * 20e-9 + 2e-9")
  lock_start "$name" "$vctrl_b"
  compose "$name" "$root/benches/loop.sp" LIB="$root/build/logic/loop/loop_logic.so" \
    TSTOP="$tstop" UIC="" START="$dir/$name.inc" \
    SAVE="v(ref) v(div) v(xtop.clkd) v(p4) v(p3) v(p2) v(p1) v(p0) v(xtop.vctrl) v(xtop.xcore.vc1) v(vdd) i(vsup) v(clk_out) $code $(dac_currents | tr '\n' ' ')"
  with_stimulus "$name" ".param tref0=$tsource ten=1n trst=2n tstep=1p dacen=1 vstart=$vdd"
  simulate "$name"
  echo "$tref0" > "$dir/$name.tref0"
}

run_both_cycles() {
  local early_status=0 late_status=0
  run_cycles loop_early "$offset" > "$dir/early.out" 2>&1 &
  local early_pid=$!
  run_cycles loop_late "-$offset" > "$dir/late.out" 2>&1 || late_status=$?
  wait "$early_pid" || early_status=$?
  (( early_status == 0 )) || { cat "$dir/early.out" >&2; fail 1 "cycles run with the divider early failed"; }
  (( late_status == 0 )) || { cat "$dir/late.out" >&2; fail 1 "cycles run with the divider late failed"; }
}

# Figures of one cycles run over the cycles after the first. The correction
# is the change of the filter's charge, C1.vc1 + C2.vctrl, in volts on
# C1 + C2 a cycle. It is taken 7 ns after the reference edges, when the
# pulses and the code load are over and before the sampler's kickback.
measure_cycles() {
  local name=$1 prefix=$2 wave=$dir/$1.txt tref0 t0 t1
  tref0=$(cat "$dir/$name.tref0")
  t0=$(calc "printf \"%.6e\", $tref0 + 7e-9")
  t1=$(calc "printf \"%.6e\", $tref0 + $cycles * 20e-9 + 7e-9")
  local counted=$cycles
  ladmeas count "$wave" --clock "v(xtop.clkd)" --div "v(div)" --word "v(p4),v(p3),v(p2),v(p1),v(p0)" \
    --level "$level" --window "$t0" "$t1" | sed "s/^/${prefix}_/"
  local dvc1 dvctrl
  dvc1=$(ladmeas change "$wave" --signal "v(xtop.xcore.vc1)" --window "$t0" "$t1" | awk '{ print $3 }')
  dvctrl=$(ladmeas change "$wave" --signal "v(xtop.vctrl)" --window "$t0" "$t1" | awk '{ print $3 }')
  [ -n "$dvc1" ] && [ -n "$dvctrl" ] || fail 1 "$name: no change of vc1 or vctrl"
  local expected
  expected=$(calc "printf \"%.6f\", $icp_a * 0.5e-9 / ($c1 + $c2) * 1e3")
  calc "c = ($c1 * $dvc1 + $c2 * $dvctrl) / ($c1 + $c2) / $counted
        printf \"${prefix}_correction_mv = %.4f\n${prefix}_correction_ratio = %.3f\n\", c, c / $expected"
  ladmeas phase "$wave" --ref "v(ref)" --div "v(div)" --level "$level" --window "$t0" "$t1" \
    | sed "s/^/${prefix}_/"

  # DAC charge a unit of code against Icp.Tvco/32, the pump's nominal
  # current at this code. ngspice gives a PMOS drain current as the current
  # that it sources into the drain, out here.
  local unit
  unit=$(ladmeas charge "$wave" --current "$(dac_currents | paste -sd,)" --div "v(div)" \
    --word "v(xtop.code6),v(xtop.code5),v(xtop.code4),v(xtop.code3),v(xtop.code2),v(xtop.code1),v(xtop.code0)" \
    --level "$level" --from -0.5e-9 --to 4e-9 --window "$t0" "$t1" | awk '$1 == "charge_per_unit_c" { print $3 }')
  [ -n "$unit" ] || fail 1 "$name: no DAC charge"
  echo "${prefix}_dac_unit_fc = $(calc "printf \"%.4f\", $unit * 1e15")"
  echo "${prefix}_dac_unit_ratio = $(calc "printf \"%.4f\", $unit / ($icp_a / $word_b_hz / 32)")"
  ladmeas power "$wave" --voltage "v(vdd)" --current "i(vsup)" --window "$t0" "$t1" \
    | sed "s/^/${prefix}_/"
  echo "cpu_cycles_${prefix}_s = $(cpu_of "$name")"
}

report_cycles() {
  echo "correction_expected_mv = $(calc "printf \"%.4f\", $icp_a * 0.5e-9 / ($c1 + $c2) * 1e3")"
  measure_cycles loop_early early > "$dir/early.figures"
  measure_cycles loop_late late > "$dir/late.figures"
  cat "$dir/early.figures" "$dir/late.figures"

  # The divider early must pull vc1 down and late push it up, each within
  # 30% of Icp.0.5 ns/(C1 + C2) a cycle.
  local early late
  early=$(value early_correction_ratio "$dir/early.figures")
  late=$(value late_correction_ratio "$dir/late.figures")
  echo "correction_ok = $(calc "print (($early < -0.7 && $early > -1.3 && $late > 0.7 && $late < 1.3) ? 1 : 0)")"
  echo "cycles = $(value early_cycles "$dir/early.figures")"
  echo "count_errors = $(calc "print $(value early_count_errors "$dir/early.figures") + $(value late_count_errors "$dir/late.figures")")"
  echo "power_mw = $(calc "printf \"%.4f\", ($(value early_power_mw "$dir/early.figures") + $(value late_power_mw "$dir/late.figures")) / 2")"
}

# The whole loop on transistors, 1.5 us at word B from lock, lock windows
# over its last microsecond
run_transistor() {
  run_cycles loop_transistor 0 74
  local wave=$dir/loop_transistor.txt tref0
  tref0=$(cat "$dir/loop_transistor.tref0")
  ladmeas lock "$wave" --signal "v(clk_out)" --level "$level" --target-hz "$word_b_hz" \
    --window "$(calc "print $tref0 + 0.5e-6")" "$(calc "print $tref0 + 1.0e-6")" \
    --window "$(calc "print $tref0 + 1.0e-6")" "$(calc "print $tref0 + 1.48e-6")"
  echo "cpu_transistor_s = $(cpu_of loop_transistor)"
}

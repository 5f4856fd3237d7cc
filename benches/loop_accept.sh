#!/usr/bin/env bash
# ==============================================================================
# loop_accept.sh    phase model against VCO-rate blocks, sourced by loop.sh
# ==============================================================================

# The settling run and the same case with the ring, divider and dacgate as
# behavioural blocks clocked at the VCO rate, side by side. The VCO-rate run
# caps its step at 10 ps, because its divider edge and gate come up to one
# time step late through the clock's bridge, about 20 ps at a 25 ps cap.
vco_tmax=10p

# ------------------------------------------------------------------------------
# VCO-rate logic and deck
# ------------------------------------------------------------------------------

# The divider and modulator in one Verilator model, from the Makefile, under
# a lock so that two corners build it once
vco_logic() {
  mkdir -p "$root/build/logic"
  flock "$root/build/logic/vco.lock" make -s -C "$root" build/logic/vco/loop_vco.so > "$dir/vco_logic.log" 2>&1 \
    || { tail -20 "$dir/vco_logic.log" >&2; fail 2 "the VCO-rate logic did not build, see $dir/vco_logic.log"; }
}

# vco_deck NAME TSTOP START UIC: the settling deck's case with the VCO-rate
# blocks. ldiv crosses mid-supply the phase model's divider delay after the
# VCO edge, the characterisation's delay less the kit buffer's from the fit,
# 41 ps after the logic's output. The gate's bridges take 27 ps from that
# output, so the AND's delays are the dacgate's measured ones less the phase
# model's divider delay, plus 13 ps.
vco_deck() {
  [ "$gate_periods" = 1 ] \
    || fail 1 "accept: the VCO-rate dacgate closes its gate one VCO period on, the divider run gives $gate_periods"
  local ldiv delay rise fall
  set_number ldiv "$(calc "d = $div_delay_ps - $buffer_delay_ps; if (d < 42) d = 42; print d")"
  set_number delay "$(calc "printf \"%.1f\", $ldiv - 41")"
  set_number rise "$(calc "d = $gate_on_ps - $ldiv + 13; if (d < 1) d = 1; printf \"%.1f\", d")"
  set_number fall "$(calc "d = $gate_off_ps - $ldiv + 13; if (d < 1) d = 1; printf \"%.1f\", d")"
  compose "$1" "$root/benches/loop_settle_vco.sp" LIB="$root/build/logic/vco/loop_vco.so" \
    TSTOP="$2" START="$3" UIC="$4" TMAX="$vco_tmax" \
    FCENTRE="$fcentre" KVF="$kvf" VMID="$vmid" DIVDELAY="${delay}p" GATERISE="${rise}p" GATEFALL="${fall}p"
}

# The settling run's case from its own start file and first reference edge
run_vco() {
  vco_deck loop_settle_vco "$settle_length" "$dir/loop_settle.inc" ""
  with_stimulus loop_settle_vco \
    ".param tref0=$(cat "$dir/loop_settle.tref0") ten=1n trst=2n tstep=$step_s dacen=1 vstart=$vdd"
  simulate loop_settle_vco
}

# ------------------------------------------------------------------------------
# The two runs
# ------------------------------------------------------------------------------

# The fit runs beside the characterisation, whose divider run gives the
# delays, and the two settling runs then go side by side. The VCO-rate run
# takes about 50 minutes of CPU at tt, so the mode needs the machine to
# itself to end within the loop bench's 60 minutes.
run_accept() {
  characterise
  fit_tuning
  divider_delay
  vco_logic
  (run_settle) > "$dir/accept_settle.out" 2>&1 &
  local settle_pid=$!
  # run_settle writes the start file and the first reference edge
  until [ -s "$dir/loop_settle.tref0" ] || ! kill -0 "$settle_pid" 2>/dev/null; do
    sleep 1
  done
  (run_vco) > "$dir/accept_vco.out" 2>&1 &
  local vco_pid=$! status=0
  wait "$settle_pid" || { status=1; tail -20 "$dir/accept_settle.out" >&2; }
  wait "$vco_pid" || { status=1; tail -20 "$dir/accept_vco.out" >&2; }
  (( status == 0 )) || fail 1 "accept: a settling run failed"
  parameters
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# accept_run NAME LABEL: the lock figure, the lead, the DAC gate's pulses
# and the frequency track after the step of one run, the figures named
# LABEL_...
accept_run() {
  local wave=$dir/$1.txt
  measure "$dir/$1.rate" rate "$wave" --phase "v(ph)" --target-hz "$word_b_hz" "${lock_windows[@]}"
  measure "$dir/$1.phase" phase "$wave" --ref "v(ref)" --div "v(div)" --level "$level" --window 4.0e-6 "$end_s"
  measure "$dir/$1.track" track "$wave" --phase "v(ph)" --period 20e-9 \
    --window "$step_s" "$(calc "print $step_s + 2e-6")"
  [ "$(wc -l < "$dir/$1.track")" = 100 ] || fail 1 "accept: 100 periods expected from $wave"
  figures "$dir/$1.rate" "$2_" lock_ppm
  grep '^lead_mean_ps ' "$dir/$1.phase" > "$dir/$1.lead" || true
  figures "$dir/$1.lead" "$2_" lead_mean_ps
  gate_pulses "$wave" 0 "$end_s" | sed "s/^/$2_/"
  say "$2_cpu_s" "$(cpu_of "$1")"
}

# The phase model is accepted when the two step responses agree within 5%
# of the step over the 2 us after it and both lock figures meet the lock
# row, 100 ppm. The lock figures differ by the few picoseconds of phase at
# the windows' ends, so they are not compared with each other.
report_accept() {
  say band "$band"
  say icp "$icp"
  accept_run loop_settle phase
  accept_run loop_settle_vco vco

  # mean frequency of each reference cycle after the step, both runs
  paste "$dir/loop_settle.track" "$dir/loop_settle_vco.track" > "$dir/accept_track.txt"
  echo "accept track: cycle start (us), phase model (MHz), VCO-rate (MHz), difference (% of the step)"
  awk -v a="$word_a_hz" -v b="$word_b_hz" '
    {
      if ($1 - $3 > 1e-12 || $3 - $1 > 1e-12) { print "loop: the two runs periods differ at " $1 > "/dev/stderr"; exit 1 }
      printf "  %.3f %10.4f %10.4f %8.3f\n", $1 * 1e6, $2 / 1e6, $4 / 1e6, ($2 - $4) / (b - a) * 100
    }' "$dir/accept_track.txt" || fail 1 "accept: the two tracks do not pair"
  local result step_error phase_lock vco_lock
  result=$(awk -v a="$word_a_hz" -v b="$word_b_hz" '
    {
      d = ($2 - $4) / (b - a) * 100; if (d < 0) d = -d
      if (d > worst) { worst = d; at = $1 }
    }
    END { printf "%.3f %.3f\n", worst, at * 1e6 }' "$dir/accept_track.txt")
  set_number step_error "${result% *}"
  say accept.step_error_pct "$step_error"
  say accept.step_error_at_us "${result#* }"
  set_number phase_lock "$(value lock_ppm "$dir/loop_settle.rate")"
  set_number vco_lock "$(value lock_ppm "$dir/loop_settle_vco.rate")"
  say accept.accepted "$(calc "print ($step_error <= 5 && $phase_lock <= 100 && $vco_lock <= 100) ? 1 : 0")"
}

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
# VCO edge, 41 ps after the logic's output. The gate's bridges take 27 ps
# from that output, so the AND's delays are the dacgate's measured ones less
# the phase model's divider delay, plus 13 ps.
vco_deck() {
  [ "$gate_periods" = 1 ] \
    || fail 1 "accept: the VCO-rate dacgate closes its gate one VCO period on, the divider run gives $gate_periods"
  local ldiv delay rise fall
  ldiv=$(calc "d = $div_delay_ps - 150; if (d < 42) d = 42; print d")
  delay=$(calc "printf \"%.1fp\", $ldiv - 41")
  rise=$(calc "d = $gate_on_ps - $ldiv + 13; if (d < 1) d = 1; printf \"%.1fp\", d")
  fall=$(calc "d = $gate_off_ps - $ldiv + 13; if (d < 1) d = 1; printf \"%.1fp\", d")
  compose "$1" "$root/benches/loop_settle_vco.sp" LIB="$root/build/logic/vco/loop_vco.so" \
    TSTOP="$2" START="$3" UIC="$4" TMAX="$vco_tmax" \
    FCENTRE="$fcentre" KVF="$kvf" VMID="$vmid" DIVDELAY="$delay" GATERISE="$rise" GATEFALL="$fall"
}

# The settling run's case from its own start file and first reference edge
run_vco() {
  vco_deck loop_settle_vco 4u "$dir/loop_settle.inc" ""
  with_stimulus loop_settle_vco \
    ".param tref0=$(cat "$dir/loop_settle.tref0") ten=1n trst=2n tstep=1u dacen=1 vstart=$vdd"
  simulate loop_settle_vco
}

# ------------------------------------------------------------------------------
# The two runs
# ------------------------------------------------------------------------------

# The characterisation finishes before the fit, and the two settling runs go
# side by side, so no more than two of the mode's own simulations run at once
# after the characterisation's lanes.
run_accept() {
  characterise
  parameters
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
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# accept_run NAME LABEL: the lock figure, the lead and the frequency track of
# one run, the figures named LABEL_...
accept_run() {
  local wave=$dir/$1.txt
  ladmeas rate "$wave" --phase "v(ph)" --target-hz "$word_b_hz" --window 3.0e-6 3.5e-6 --window 3.5e-6 4.0e-6 \
    > "$dir/$1.rate"
  ladmeas phase "$wave" --ref "v(ref)" --div "v(div)" --level "$level" --window 3.0e-6 4.0e-6 \
    > "$dir/$1.phase"
  ladmeas track "$wave" --phase "v(ph)" --period 20e-9 --window 1.0e-6 3.0e-6 > "$dir/$1.track"
  [ "$(wc -l < "$dir/$1.track")" = 100 ] || fail 1 "accept: 100 periods expected from $wave"
  sed "s/^/$2_/" "$dir/$1.rate"
  grep '^lead_mean_ps ' "$dir/$1.phase" | sed "s/^/$2_/"
  echo "$2_cpu_s = $(cpu_of "$1")"
}

report_accept() {
  echo "band = $band"
  echo "icp = $icp"
  accept_run loop_settle phase
  accept_run loop_settle_vco vco

  # mean frequency of each reference cycle after the step, both runs
  paste "$dir/loop_settle.track" "$dir/loop_settle_vco.track" > "$dir/accept_track.txt"
  echo "accept track: cycle start (us), phase model (MHz), VCO-rate (MHz), difference (% of the step)"
  awk -v a="$word_a_hz" -v b="$word_b_hz" '
    {
      if ($1 - $3 > 1e-12 || $3 - $1 > 1e-12) { print "loop: the two runs periods differ at " $1 > "/dev/stderr"; exit 1 }
      printf "  %.3f %10.4f %10.4f %8.3f\n", $1 * 1e6, $2 / 1e6, $4 / 1e6, ($2 - $4) / (b - a) * 100
    }' "$dir/accept_track.txt"
  awk -v a="$word_a_hz" -v b="$word_b_hz" '
    {
      d = ($2 - $4) / (b - a) * 100; if (d < 0) d = -d
      if (d > worst) { worst = d; at = $1 }
    }
    END { printf "accept.step_error_pct = %.3f\naccept.step_error_at_us = %.3f\n", worst, at * 1e6 }' \
    "$dir/accept_track.txt"

  local phase_lock vco_lock
  phase_lock=$(value lock_ppm "$dir/loop_settle.rate")
  vco_lock=$(value lock_ppm "$dir/loop_settle_vco.rate")
  echo "accept.lock_difference_ppm = $(calc "printf \"%.4f\", $phase_lock - ($vco_lock)")"
}

#!/usr/bin/env bash
# ==============================================================================
# loop_cycles.sh    cycles runs in lock, sourced by loop.sh
# ==============================================================================

# ------------------------------------------------------------------------------
# Lock state
# ------------------------------------------------------------------------------

# cycles_state RAW: .ic lines for the last point of the divider run, named as
# in the top. They hold the ring, its buffers and clock load, the divider,
# the dacgate, the phase detector and the sampler's comparator and latch,
# with the nets inside their kit cells. Bias, pump, DAC, filter and the
# sampler's bias and preamplifier are left to the operating point.
cycles_state() {
  raw_values "$1" | awk '
    $1 !~ /^v\(/ { next }
    {
      node = substr($1, 3, length($1) - 3)
      if (node ~ /#/ && node !~ /\.a_[0-9]+_[0-9]+#$/) next
      if (node ~ /^xsense\.((nbias|pbias|nsrc|tail|pa|pb)$|xr)/) next
      if (node ~ /^(xload\.|(div|win|sq|clk_out|clk_tree)$)/)
        top = node
      else if (node ~ /^(xvco|xbufo|xbufd|xmmd|xgate)\./ || node ~ /^(outp|outn|clkd|gate|code[0-6])$/)
        top = "xtop." node
      else if (node ~ /^(xpfd|xsense)\./ || node ~ /^(up|upb|dn|dnb)$/)
        top = "xtop.xcore." node
      else
        next
      printf ".ic v(%s)=%s\n", top, $2
    }'
}

# cycles_lock_start NAME VCTRL [NODESET]: start file of a cycles run
cycles_lock_start() {
  {
    echo ".ic v(xtop.vctrl)=$2 v(xtop.xcore.vc1)=$2"
    cat "$dir/cycles_state.inc"
    [ -z "${3:-}" ] || cat "$3"
  } > "$dir/$1.inc"
}

# cycles_nodeset RAW: .nodeset lines for the analog top's nodes of the
# operating point in RAW that the state does not hold, the nets inside kit
# cells included. The window sampler's flop is not in the divider run, so
# the state does not hold it; left out of the nodeset as well, its latch
# cost each cycles run about 500 s of gmin stepping at ff.
cycles_nodeset() {
  awk 'NR == FNR {
      if ($1 == ".ic") for (i = 2; i <= NF; i++) { split($i, pair, "="); held[pair[1]] = 1 }
      next
    }
    $1 ~ /^v\(xtop\./ && ($1 !~ /#/ || $1 ~ /\.a_[0-9]+_[0-9]+#\)$/) && !($1 in held) {
      printf ".nodeset %s=%s\n", $1, $2
    }' \
    "$dir/cycles_held.inc" <(raw_values "$1")
}

# held_to_nodeset FILE: the start file of the held-state operating point.
# ngspice applies each .ic again at every Newton iteration of an operating
# point, by a search over all nodes, which took 0.4 s an iteration with the
# whole state held (1200 iterations of gmin stepping, 490 s at ff). Only the
# nets that drive the analog blocks stay held, the PFD's outputs, the gate,
# the code and the sampler's latch, and the rest of the state is a .nodeset.
# At ff this took 102 s, and every node of the resulting nodeset was within
# 10 mV of the one found with the whole state held.
held_to_nodeset() {
  awk '$1 == ".ic" {
      for (i = 2; i <= NF; i++) {
        split($i, pair, "=")
        if (pair[1] ~ /^v\(xtop\.(vctrl|xcore\.(vc1|up|upb|dn|dnb|xsense\..*)|gate|code[0-6])\)$/)
          print ".ic " $i
        else
          print ".nodeset " $i
      }
      next
    }
    { print }' "$1"
}

# The state of the divider run and the times measured after it: the ring's
# frequency, the time from the state to the next divider edge, and the
# reference buffer's delay. vctrl moves the ring to word B, and the first
# edge moves with the phase.
cycles_prepare() {
  local log=$dir/loop_divider.log part
  cycles_state "$dir/loop_divider.raw" > "$dir/cycles_state.inc"
  for part in xtop.xvco. xtop.xmmd. xtop.xgate. xtop.xcore.xpfd. xtop.xcore.xsense.; do
    grep -q "^\.ic v($part" "$dir/cycles_state.inc" || fail 1 "no ${part%.} nodes in $dir/loop_divider.raw"
  done

  local clock_hz first error_ppm
  set_number clock_hz "$(awk '$1 == "divider_clock_hz" { print $2 }' "$log")"
  set_number first "$(awk '$1 == "divider_first_s" { print $2 }' "$log")"
  set_number ref_delay "$(awk '$1 == "reference_delay_s" { print $2 }' "$log")"
  set_number error_ppm "$(calc "printf \"%.1f\", ($clock_hz / $word_b_hz - 1) * 1e6")"
  set_number cycles_first "$(calc "printf \"%.6e\", $first * (1 + $error_ppm * 1e-6)")"

  # The ring's gain falls as vctrl rises, by 15% above 0.84 V at ss, so the
  # correction takes the slope between the fit's tuning points on either
  # side of the lock voltage rather than the gain at 0.85 V.
  local slope
  set_number slope "$(awk -v v="$vlock_b" '$1 == "fit_point" || $1 == "gain_point" {
      n++; x[n] = $2; y[n] = $3
      for (i = n; i > 1 && x[i - 1] > x[i]; i--) {
        t = x[i]; x[i] = x[i - 1]; x[i - 1] = t; t = y[i]; y[i] = y[i - 1]; y[i - 1] = t
      }
    }
    END {
      if (n < 2) exit 1
      for (j = 1; j < n - 1 && x[j + 1] < v; j++) ;
      printf "%.6e", (y[j + 1] - y[j]) / (x[j + 1] - x[j])
    }' "$dir/loop_fit.log")"
  set_number cycles_vctrl "$(calc "printf \"%.5f\", $vlock_b + ($word_b_hz - $clock_hz) / $slope")"

  # The logic leaves reset at 2 ns, so the first divider edge must come later
  calc "exit !($cycles_first > 3e-9)" || fail 1 "divider: first edge at $cycles_first s, before the logic's reset ends"
  say divider_error_ppm "$error_ppm"
  say cycles_slope_mhz_per_v "$(calc "printf \"%.1f\", $slope / 1e6")"
  say cycles_vctrl_v "$cycles_vctrl"
  say cycles_first_ns "$(calc "printf \"%.4f\", $cycles_first * 1e9")"
  say ref_delay_ps "$(calc "printf \"%.1f\", $ref_delay * 1e12")"

  # The operating point with the state held needs minutes of gmin stepping.
  # It is found once, in a deck that stops after its first step, and the
  # runs take it as .nodeset, from which theirs converges at once.
  cycles_lock_start cycles_held "$cycles_vctrl"
  held_to_nodeset "$dir/cycles_held.inc" > "$dir/cycles_op.inc"
  compose cycles_op "$root/benches/loop.sp" LIB="$root/build/logic/loop/loop_logic.so" \
    TSTOP=25p UIC="" START="$dir/cycles_op.inc" SAVE=all
  with_stimulus cycles_op ".param tref0=1 ten=1n trst=2n tstep=1p dacen=1 vstart=$vdd"
  sed -i "s|^wrdata .*|let cut-tstart = -1\nlet cut-tstop = time[1] / 2\ncutout\nset filetype=ascii\nwrite $dir/cycles_op.raw|" \
    "$dir/cycles_op.sp"
  simulate cycles_op
  cycles_nodeset "$dir/cycles_op.raw" > "$dir/cycles_nodeset.inc"
  [ "$(wc -l < "$dir/cycles_nodeset.inc")" -gt 100 ] || fail 1 "too few nodes in $dir/cycles_op.raw"
  say cpu_cycles_op_s "$(cpu_of cycles_op)"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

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

# run_cycles NAME OFFSET [COUNT]: COUNT cycles from lock at word B, with the
# reference OFFSET later than lock puts it, so a positive offset makes the
# divider lead by that much more and the loop must pull vctrl down. Lock
# puts the reference at the detector (34/32) VCO periods after the first
# divider edge. The source edge is placed earlier by the reference buffer's
# delay and half its 100 ps rise. The run ends 2.5 ns after the divider edge
# that closes the last cycle would fall at word B, which covers the
# modulator's swing of the edge by up to a VCO period and the correction.
run_cycles() {
  local name=$1 shift_s=$2 count=${3:-$cycles}
  local tref0 tsource tstop
  set_number tref0 "$(calc "printf \"%.6e\", $cycles_first + 34 / 32 / $word_b_hz + $shift_s")"
  set_number tsource "$(calc "printf \"%.6e\", $tref0 - $ref_delay - 50e-12")"
  set_number tstop "$(calc "printf \"%.6e\", $cycles_first + $count * 20e-9 + 2.5e-9")"
  local code="v(xtop.code6) v(xtop.code5) v(xtop.code4) v(xtop.code3) v(xtop.code2) v(xtop.code1) v(xtop.code0)"
  local pump="@m.xtop.xcore.xpump.xp_upo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xtop.xcore.xpump.xn_dno.msky130_fd_pr__nfet_01v8[id]"
  pump+=" @m.xtop.xcore.xpump.xp_up.msky130_fd_pr__pfet_01v8[id] @m.xtop.xcore.xpump.xn_dnc.msky130_fd_pr__nfet_01v8[id]"
  cycles_lock_start "$name" "$cycles_vctrl" "$dir/cycles_nodeset.inc"
  compose "$name" "$root/benches/loop.sp" LIB="$root/build/logic/loop/loop_logic.so" \
    TSTOP="$tstop" UIC="" START="$dir/$name.inc" \
    SAVE="v(ref) v(div) v(xtop.clkd) v(p4) v(p3) v(p2) v(p1) v(p0) v(xtop.vctrl) v(xtop.xcore.vc1) v(vdd) i(vsup) v(clk_out) $code $(dac_currents | tr '\n' ' ') $pump"
  with_stimulus "$name" ".param tref0=$tsource ten=1n trst=2n tstep=1p dacen=1 vstart=$vdd"
  simulate "$name"
  echo "$tref0" > "$dir/$name.tref0"
}

run_both_cycles() {
  cycles_prepare
  local early_status=0 late_status=0
  (run_cycles loop_early "$offset") > "$dir/early.out" 2>&1 &
  local early_pid=$!
  (run_cycles loop_late "-$offset") > "$dir/late.out" 2>&1 &
  local late_pid=$!
  wait "$early_pid" || early_status=$?
  wait "$late_pid" || late_status=$?
  (( early_status == 0 )) || { cat "$dir/early.out" >&2; fail 1 "cycles run with the divider early failed"; }
  (( late_status == 0 )) || { cat "$dir/late.out" >&2; fail 1 "cycles run with the divider late failed"; }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# cycle_table WAVE: one line for each of the first $cycles reference edges,
# from the first divider edge on: reference edge, divider edge before it,
# the code at that edge, the charge that the pump and the DAC have put on
# vctrl since t = 0, the filter's charge C1.vc1 + C2.vctrl, and the DAC's
# share of the first. All are taken 7 ns after the reference edge, when the
# pulses and the code load are over and before the sampler's kickback. A
# first line gives them 1 ns before the first divider edge, a closing line
# the divider edge that ends the last cycle, and a last line the pump's UP
# and DN currents, averaged from 0.5 ns to that first time while both run
# into their dump nodes.
cycle_table() {
  local wave=$1 refs divs
  refs=$(ladmeas edges "$wave" "v(ref)" --level "$level" | paste -sd,) || return 1
  divs=$(ladmeas edges "$wave" "v(div)" --level "$level" | paste -sd,) || return 1
  awk -v refs="$refs" -v divs="$divs" -v n="$cycles" -v level="$level" -v c1="$c1" -v c2="$c2" '
    BEGIN {
      nr = split(refs, ref, ","); nd = split(divs, div, ",")
      if (nr < n || nd < 1) exit 1
      for (i = 1; i <= n; i++) {
        d = 0
        for (j = 1; j <= nd; j++) if (div[j] < ref[i]) d = div[j]
        if (d == 0 || (i > 1 && d <= edge[i - 1])) exit 1
        edge[i] = d
        quiet[i] = ref[i] + 7e-9
      }
      for (j = 1; j <= nd; j++) if (div[j] > ref[n]) { closing = div[j]; break }
      if (closing == 0) exit 1
      quiet[0] = edge[1] - 1e-9
    }

    # Currents into vctrl: every DAC device with its drain on out and the UP
    # switch source into it, the DN switch sinks from it
    NR == 1 {
      for (c = 1; c <= NF; c++) {
        col[$c] = c
        if ($c ~ /^@m\.xtop\.xcore\.xdac\./) dac[c] = 1
        if ($c ~ /^@m\.xtop\.xcore\.xdac\./ || $c ~ /^@m\.xtop\.xcore\.xpump\.xp_upo\./) into[c] = 1
        if ($c ~ /^@m\.xtop\.xcore\.xpump\.xn_dno\./) into[c] = -1
        if ($c ~ /^@m\.xtop\.xcore\.xpump\.xp_up\./) up = c
        if ($c ~ /^@m\.xtop\.xcore\.xpump\.xn_dnc\./) dn = c
      }
      split("v(xtop.code6) v(xtop.code5) v(xtop.code4) v(xtop.code3) v(xtop.code2) v(xtop.code1) v(xtop.code0)", bits, " ")
      if (!up || !dn || length(into) < 3) exit 1
      next
    }
    {
      t = $1
      q = c1 * $col["v(xtop.xcore.vc1)"] + c2 * $col["v(xtop.vctrl)"]
      current = 0; unit = 0
      for (c in into) current += into[c] * $c
      for (c in dac) unit += $c
      if (NR > 2) {
        injected += (current + lastcurrent) / 2 * (t - lastt)
        units += (unit + lastunit) / 2 * (t - lastt)
        if (lastt >= 0.5e-9 && t <= quiet[0]) {
          span += t - lastt
          upsum += ($up + lastup) / 2 * (t - lastt)
          dnsum += ($dn + lastdn) / 2 * (t - lastt)
        }
      }
      for (i = 0; i <= n; i++)
        if (!(i in charge) && t >= quiet[i] && NR > 2) {
          w = (quiet[i] - lastt) / (t - lastt)
          charge[i] = lastq + (q - lastq) * w
          put[i] = injected - (1 - w) * (current + lastcurrent) / 2 * (t - lastt)
          from_dac[i] = units - (1 - w) * (unit + lastunit) / 2 * (t - lastt)
        }
      for (i = 1; i <= n; i++)
        if (!(i in code) && t >= edge[i]) {
          v = 0
          for (b = 1; b <= 7; b++) v = 2 * v + ($col[bits[b]] > level)
          code[i] = v
        }
      lastt = t; lastq = q; lastcurrent = current; lastunit = unit; lastup = $up; lastdn = $dn
    }
    END {
      if (!(0 in charge) || span <= 0) exit 1
      printf "start %.6e %.9e %.9e %.9e\n", quiet[0], put[0], charge[0], from_dac[0]
      for (i = 1; i <= n; i++) {
        if (!(i in charge) || !(i in code)) exit 1
        printf "cycle %.6e %.6e %d %.9e %.9e %.9e\n", ref[i], edge[i], code[i], put[i], charge[i], from_dac[i]
      }
      printf "closing %.6e\n", closing
      printf "pump %.6e %.6e\n", upsum / span, dnsum / span
    }' "$wave"
}

# Figures of one cycles run. The correction of a cycle is the charge that
# the pump and the DAC put on the filter, in volts on C1 + C2 at the corner,
# and Icp is the pump's current measured before the first edge. The lead
# excess of a cycle is its lead less the code's share of a VCO period, the
# part of the lead that the DAC does not cancel, so its first value is the
# offset put in. Once the loop has answered the first cycle it pulls the
# phase back, and the excess falls from cycle to cycle. The lock offset is
# the lead excess at which a cycle's charge would be zero. The filter's own
# charge, C1.vc1 + C2.vctrl, leaves out the charge on the rest of the
# capacitance at vctrl and vc1 and is printed beside it. Cycle k runs from
# divider edge k to divider edge k + 1, and its count, charge and power are
# each taken over that span.
measure_cycles() {
  local name=$1 prefix=$2 wave=$dir/$1.txt table=$dir/$1.cycles
  cycle_table "$wave" > "$table" || fail 1 "$name: no table of $cycles cycles from $wave"
  local t0 t1 closing icp_measured
  set_number t0 "$(awk '$1 == "start" { print $2 }' "$table")"
  set_number t1 "$(awk '$1 == "cycle" { t = $2 } END { printf "%.6e", t + 7e-9 }' "$table")"
  set_number closing "$(awk '$1 == "closing" { print $2 }' "$table")"
  set_number icp_measured "$(awk '$1 == "pump" { printf "%.6e", ($2 + $3) / 2 }' "$table")"
  say "${prefix}_pump_up_ua" "$(awk '$1 == "pump" { printf "%.3f", $2 * 1e6 }' "$table")"
  say "${prefix}_pump_dn_ua" "$(awk '$1 == "pump" { printf "%.3f", $3 * 1e6 }' "$table")"
  say "${prefix}_pump_ratio" "$(calc "printf \"%.4f\", $icp_measured / $icp_a")"

  awk -v icp="$icp_measured" -v c="$(calc "print $c1 + $c2")" -v f="$word_b_hz" -v offset="$offset" \
      -v first="$cycles_first" -v out="$dir/$name.correction" -v list="$dir/$name.list" -v p="$prefix" '
    function finite(x) { return x == x && x - x == 0 }
    $1 == "start" { last = $3; lastq = $4; lastdac = $5 }
    $1 == "cycle" {
      n++
      excess = $2 - $3 - $4 / 32 / f
      dq = $5 - last
      unit = ($7 - lastdac) / $4 / (icp / f / 32)
      if (n == 1) { first_excess = excess; first_dq = dq; first_error = $3 - first }
      sum_excess += excess; sum_dq += dq; sum_lock += excess + dq / icp
      sum_filter += $6 - lastq
      ratio = dq / (-icp * excess)
      if (!finite(ratio) || !finite(unit)) { bad = 1; exit }
      printf "%s cycle %2d: lead excess %6.1f ps, charge %8.3f fC, %6.3f of -Icp times the excess, code %2d, DAC unit %.3f\n", \
        p, n, excess * 1e12, dq * 1e15, ratio, $4, unit > list
      last = $5; lastq = $6; lastdac = $7
    }
    END {
      if (bad || n == 0) exit 1
      expected = icp * offset
      printf "first_edge_error_ps = %.1f\n", first_error * 1e12 > out
      printf "lead_excess_first_ps = %.1f\n", first_excess * 1e12 > out
      printf "lead_excess_mean_ps = %.1f\n", sum_excess / n * 1e12 > out
      printf "correction_mv = %.4f\n", sum_dq / n / c * 1e3 > out
      printf "correction_ratio = %.3f\n", sum_dq / n / expected > out
      printf "correction_first_mv = %.4f\n", first_dq / c * 1e3 > out
      printf "correction_first_ratio = %.3f\n", first_dq / expected > out
      printf "correction_lead_ratio = %.3f\n", sum_dq / (-icp * sum_excess) > out
      printf "lock_offset_ps = %.1f\n", sum_lock / n * 1e12 > out
      printf "charge_sum_fc = %.4f\n", sum_dq * 1e15 > out
      printf "lead_excess_sum_ps = %.2f\n", sum_excess * 1e12 > out
      printf "pump_ua = %.4f\n", icp * 1e6 > out
      printf "filter_change_mv = %.4f\n", sum_filter / n / c * 1e3 > out
    }' "$table" || fail 1 "$name: no correction figures from $table"
  figures "$dir/$name.correction" "${prefix}_" correction_first_ratio correction_lead_ratio
  cat "$dir/$name.list"

  measure "$dir/$name.phase" phase "$wave" --ref "v(ref)" --div "v(div)" --level "$level" --window "$t0" "$t1"
  figures "$dir/$name.phase" "${prefix}_" lead_mean_ps phase_rms_ps ref_edges
  measure "$dir/$name.count" count "$wave" --clock "v(xtop.clkd)" --div "v(div)" \
    --word "v(p4),v(p3),v(p2),v(p1),v(p0)" --level "$level" --window "$t0" "$(calc "print $closing + 0.1e-9")"
  figures "$dir/$name.count" "${prefix}_" cycles count_errors
  [ "$(value cycles "$dir/$name.count")" = "$cycles" ] \
    || fail 1 "$name: $(value cycles "$dir/$name.count") divider cycles counted, not $cycles"

  # DAC charge a unit of code against Icp.Tvco/32 with the measured Icp.
  # ngspice gives a PMOS drain current as the current that it sources into
  # the drain, out here.
  local unit
  measure "$dir/$name.charge" charge "$wave" --current "$(dac_currents | paste -sd,)" --div "v(div)" \
    --word "v(xtop.code6),v(xtop.code5),v(xtop.code4),v(xtop.code3),v(xtop.code2),v(xtop.code1),v(xtop.code0)" \
    --level "$level" --from -0.5e-9 --to 4e-9 --window "$t0" "$t1"
  set_number unit "$(value charge_per_unit_c "$dir/$name.charge")"
  [ "$(value charge_cycles "$dir/$name.charge")" = "$cycles" ] || fail 1 "$name: DAC charge not over $cycles cycles"
  say "${prefix}_dac_unit_fc" "$(calc "printf \"%.4f\", $unit * 1e15")"
  say "${prefix}_dac_unit_ratio" "$(calc "printf \"%.4f\", $unit / ($icp_measured / $word_b_hz / 32)")"

  # supply power over the cycles, from 1 ns before the first divider edge to
  # 1 ns before the edge that closes the last
  measure "$dir/$name.power" power "$wave" --voltage "v(vdd)" --current "i(vsup)" \
    --window "$t0" "$(calc "print $closing - 1e-9")"
  figures "$dir/$name.power" "${prefix}_" power_mw
  say "cpu_cycles_${prefix}_s" "$(cpu_of "$name")"
}

# The divider early must draw a correction of negative charge and late one of
# positive charge. In the first cycle each lies within 30% of
# Icp.0.5 ns/(C1 + C2), and over all cycles within 30% of Icp times the
# measured lead excess.
report_cycles() {
  filter_values
  say filter_c1_pf "$(calc "printf \"%.3f\", $c1 * 1e12")"
  say filter_c2_pf "$(calc "printf \"%.3f\", $c2 * 1e12")"
  measure_cycles loop_early early > "$dir/early.figures"
  measure_cycles loop_late late > "$dir/late.figures"
  cat "$dir/early.figures" "$dir/late.figures"

  local early late early_lead late_lead ok
  set_number early "$(value early_correction_first_ratio "$dir/early.figures")"
  set_number late "$(value late_correction_first_ratio "$dir/late.figures")"
  set_number early_lead "$(value early_correction_lead_ratio "$dir/early.figures")"
  set_number late_lead "$(value late_correction_lead_ratio "$dir/late.figures")"
  set_number ok "$(calc "print (($early < -0.7 && $early > -1.3 && $late > 0.7 && $late < 1.3 \
    && $early_lead > 0.7 && $early_lead < 1.3 && $late_lead > 0.7 && $late_lead < 1.3) ? 1 : 0)")"
  say correction_ok "$ok"

  # The two runs' difference of charge against Icp times their difference of
  # lead excess, the correction's gain with the static offset of lock, which
  # both runs share, taken out. It is printed beside the row, not judged.
  local early_sum late_sum early_excess late_excess early_icp late_icp
  set_number early_sum "$(value early_charge_sum_fc "$dir/early.figures")"
  set_number late_sum "$(value late_charge_sum_fc "$dir/late.figures")"
  set_number early_excess "$(value early_lead_excess_sum_ps "$dir/early.figures")"
  set_number late_excess "$(value late_lead_excess_sum_ps "$dir/late.figures")"
  set_number early_icp "$(value early_pump_ua "$dir/early.figures")"
  set_number late_icp "$(value late_pump_ua "$dir/late.figures")"
  say correction_slope_ratio "$(calc "printf \"%.3f\", (($early_sum) - ($late_sum)) \
    / (($late_icp) * ($late_excess) - ($early_icp) * ($early_excess)) * 1e3")"
  say cycles "$(value early_cycles "$dir/early.figures")"
  say count_errors "$(calc "print $(value early_count_errors "$dir/early.figures") + $(value late_count_errors "$dir/late.figures")")"
  say dac_unit_ratio "$(calc "printf \"%.4f\", ($(value early_dac_unit_ratio "$dir/early.figures") + $(value late_dac_unit_ratio "$dir/late.figures")) / 2")"
  say power_mw "$(calc "printf \"%.4f\", ($(value early_power_mw "$dir/early.figures") + $(value late_power_mw "$dir/late.figures")) / 2")"
  echo "power_mw is the supply power of the transistor loop with its kit cells; the control logic runs in d_cosim and is not in it"
}

# The whole loop on transistors, 1.5 us at word B from lock, lock windows
# over its last microsecond
run_transistor() {
  cycles_prepare
  run_cycles loop_transistor 0 75
  local wave=$dir/loop_transistor.txt tref0
  tref0=$(cat "$dir/loop_transistor.tref0")
  measure "$dir/transistor.lock" lock "$wave" --signal "v(clk_out)" --level "$level" --target-hz "$word_b_hz" \
    --window "$(calc "print $tref0 + 0.5e-6")" "$(calc "print $tref0 + 1.0e-6")" \
    --window "$(calc "print $tref0 + 1.0e-6")" "$(calc "print $tref0 + 1.48e-6")"
  figures "$dir/transistor.lock" "" lock_ppm
  say cpu_transistor_s "$(cpu_of loop_transistor)"
}

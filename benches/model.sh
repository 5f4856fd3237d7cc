#!/usr/bin/env bash
# ==============================================================================
# model.sh    block characterisation and the loop model's figures
# ==============================================================================
set -euo pipefail

# usage: model.sh [figures|parameters]
#   figures     characterisation, then the model's figures (the default)
#   parameters  characterisation and the parameter file alone, for the loop
#               bench, which runs it beside its own runs in its own folder
# Run through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST: signoff sim signoff/ladfrac.toml model --corner tt.
# The whole script is one function, so bash has read all of it before the
# runs start.
main() {
  local mode=${1:-figures}
  [ "$mode" = figures ] || [ "$mode" = parameters ] || fail 2 "unknown mode $mode"
  root=$(cd "$(dirname "$0")/.." && pwd)
  dir=${SIGNOFF_DIR:?"run through signoff: signoff sim signoff/ladfrac.toml model"}
  header=${SIGNOFF_HEADER:?}
  netlist=${SIGNOFF_NETLIST:?}
  kit=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
  vdd=${SIGNOFF_VDD:-1.8}

  command -v ngspice > /dev/null || fail 2 "ngspice not found"
  [ -f "$kit" ] || fail 2 "missing kit cells $kit"
  # The corners run side by side, so the build is locked and only the first
  # one compiles.
  mkdir -p "$root/build"
  flock "$root/build/model.lock" make -s -C "$root" build/model/ladmodel > "$dir/build.log" 2>&1 \
    || { cat "$dir/build.log" >&2; fail 2 "the model did not build"; }
  kit_cells

  # ----------------------------------------------------------------------------
  # Characterisation
  # ----------------------------------------------------------------------------

  # The ring's sixteen bands are split between two decks, even and odd, so
  # that the slowest deck takes about half the time.
  local half
  for half in 0 1; do
    compose "model_vco_$half" "$root/benches/model_vco.sp" VOLTS="0.55 0.85 1.15" BANDFIRST="$half" BANDSTEP=2 \
      BIAS="$(place xbias bias vdd=vdda vss=0 pd=pd vsel1=0 vsel0=0 nb=nb pb=pb vpre=vpre ncp=ncp)" \
      VCO="$(place xdut vco vdd=vdd vss=0 en=en vctrl=vctrl band3=band3 band2=band2 band1=band1 band0=band0 \
             nb=nb outp=outp outn=outn)" \
      OUTBUF_O="$(place xbufo outbuf vdd=vdda vss=0 inp=outp inn=outn out=clko)" \
      OUTBUF_D="$(place xbufd outbuf vdd=vdda vss=0 inp=outp inn=outn out=clkd)"
  done
  compose model_pfd "$root/benches/model_pfd.sp" \
    BIAS="$(place xbias bias vdd=vdd vss=0 pd=pd vsel1=0 vsel0=0 nb=nb pb=pb vpre=vpre ncp=ncp)" \
    PFD="$(place xpfd pfd vdd=vdd vss=0 ref=ref div=div up=up upb=upb dn=dn dnb=dnb)" \
    PUMP="$(place xpump pump vdd=vdd vss=0 en=en up=up upb=upb dn=dn dnb=dnb icp4=icp4 icp3=icp3 icp2=icp2 \
            icp1=icp1 icp0=icp0 nb=nb ncp=ncp out=pout dacref=dacref)"
  compose model_charge "$root/benches/model_charge.sp" \
    BIAS="$(place xbias bias vdd=vdd vss=0 pd=pd vsel1=0 vsel0=0 nb=nb pb=pb vpre=vpre ncp=ncp)" \
    PUMP="$(place xpump pump vdd=vdd vss=0 en=en up=up upb=upb dn=dn dnb=dnb icp4=icp4 icp3=icp3 icp2=icp2 \
            icp1=icp1 icp0=icp0 nb=nb ncp=ncp out=pout dacref=dacref)" \
    DAC="$(place xdac dac vdd=vdd vss=0 en=dacen gate=gate code6=code6 code5=code5 code4=code4 code3=code3 \
           code2=code2 code1=code1 code0=code0 trim5=trim5 trim4=trim4 trim3=trim3 trim2=trim2 trim1=trim1 \
           trim0=trim0 dacref=dacref out=dout)"
  compose model_sense "$root/benches/model_sense.sp" \
    FILTER="$(place xfilt filter vss=0 vctrl=vctrl vc1=vc1 vpre=vpre preset=preset)" \
    SENSE="$(place xdut sense vdd=vdd vss=0 clk=refb inp=vctrl inn=vc1 trim4=trim4 trim3=trim3 trim2=trim2 \
             trim1=trim1 trim0=trim0 q=q)"
  compose model_divider "$root/benches/model_divider.sp" \
    MMD="$(place xmmd mmd vdd=vdd vss=0 clk=clk p4=p4 p3=p3 p2=p2 p1=p1 p0=p0 div=div)" \
    DACGATE="$(place xgate dacgate vdd=vdd vss=0 clk=clk div=div next6=next6 next5=next5 next4=next4 \
               next3=next3 next2=next2 next1=next1 next0=next0 gate=gate win=win code6=code6 code5=code5 code4=code4 \
               code3=code3 code2=code2 code1=code1 code0=code0)"
  compose model_window "$root/benches/model_window.sp" TOP="$root/spice/ladfrac.spice" \
    WINSAMPLE="$(place xwin winsample vdd=vdd vss=0 ref=ref win=win q=q)"
  compose model_filter "$root/benches/model_filter.sp" \
    BIAS="$(place xbias bias vdd=vdd vss=0 pd=pd vsel1=vsel1 vsel0=vsel0 nb=nb pb=pb vpre=vpre ncp=ncp)" \
    FILTER="$(place xfilt filter vss=0 vctrl=vctrl vc1=vc1 vpre=vpre preset=preset)"

  run_decks
  echo "cpu_characterisation_s = $(awk '{ s += $1 + $2 } END { printf "%.1f", s }' "$dir"/model_*.cpu)"

  # ----------------------------------------------------------------------------
  # Parameter file and the model
  # ----------------------------------------------------------------------------

  write_parameters "$dir/model.params"
  [ "$mode" = figures ] || return 0
  local start end
  start=$(date +%s.%N)
  (cd "$dir" && /usr/bin/time -f "%U %S" -o model_run.cpu \
     "$root/build/model/ladmodel" "$dir/model.params" figures > model_run.log 2>&1) \
    || { tail -20 "$dir/model_run.log" >&2; fail 1 "the model failed, see $dir/model_run.log"; }
  grep -E '^[a-z_]+ = ' "$dir/model_run.log"
  echo "cpu_model_s = $(awk '{ printf "%.1f", $1 + $2 }' "$dir/model_run.cpu")"
}

fail() {
  echo "model: $2" >&2
  exit "$1"
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Kit cells that the decks use and the netlist does not define
kit_cells() {
  bash "$root/benches/kit_cells.sh" "$netlist" "$dir/model_kit_cells.spice" \
    "$root"/benches/model_*.sp "$root"/spice/*.spice
}

# Ports of a cell, from the netlist or, for the divider chain and the window
# sampler, from their files
ports() {
  local source=$netlist
  [ "$1" = mmd ] && source=$root/spice/mmd.spice
  [ "$1" = winsample ] && source=$root/spice/ladfrac.spice
  awk -v cell="$1" '
    tolower($1) == ".subckt" && tolower($2) == cell { on = 1; for (i = 3; i <= NF; i++) print $i; next }
    on && $1 == "+" { for (i = 2; i <= NF; i++) print $i; next }
    on { exit }
  ' "$source"
}

has_port() {
  ports "$1" | grep -qx "$2"
}

# place NAME CELL PORT=NET ...: an instance whose nets follow the cell's own
# port list, so that a reordered port list still connects. A port that the
# bench does not know stops the run, and a known port that the cell lacks is
# left out.
place() {
  local name=$1 cell=$2
  shift 2
  local -A net=()
  local pair
  for pair in "$@"; do
    net[${pair%%=*}]=${pair#*=}
  done
  local list port line="$name"
  list=$(ports "$cell")
  [ -n "$list" ] || fail 2 "cell $cell not found"
  for port in $list; do
    [ -n "${net[$port]:-}" ] || fail 2 "port $port of $cell is unknown to the model bench"
    line+=" ${net[$port]}"
  done
  echo "$line $cell"
}

# compose NAME TEMPLATE [KEY=VALUE ...]: writes $dir/NAME.sp from the template
# with the models and cells ahead of it and the @KEY@ fields filled
compose() {
  local name=$1 template=$2
  shift 2
  local deck=$dir/$name.sp
  {
    echo "ladfrac $name (composed by model.sh from $(basename "$template"))"
    echo ".include $dir/model_kit_cells.spice"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/spice/mmd.spice"
    sed -e 1d "$template"
  } > "$deck.part"
  local pair key value
  for pair in "VDD=$vdd" "$@"; do
    key=${pair%%=*}
    value=${pair#*=}
    KEY="@$key@" VALUE="$value" awk '{ gsub(ENVIRON["KEY"], ENVIRON["VALUE"]); print }' "$deck.part" \
      | sed 's/\\n/\n/g' > "$deck.next"
    mv "$deck.next" "$deck.part"
  done
  mv "$deck.part" "$deck"
  if grep -q "@[A-Z_0-9]*@" "$deck"; then
    fail 2 "unfilled field in $deck: $(grep -o '@[A-Z_0-9]*@' "$deck" | sort -u | tr '\n' ' ')"
  fi
}

# Four lanes of one ngspice each. The divider run comes first in its lane,
# because the loop bench takes its delay from it.
run_decks() {
  local pids=() pid status=0
  lane model_divider model_window model_filter model_pfd model_sense &
  pids+=($!)
  lane model_charge &
  pids+=($!)
  lane model_vco_0 &
  pids+=($!)
  lane model_vco_1 &
  pids+=($!)
  for pid in "${pids[@]}"; do
    wait "$pid" || status=1
  done
  (( status == 0 )) || fail 1 "a characterisation run failed"
  cat "$dir/model_vco_0.log" "$dir/model_vco_1.log" > "$dir/model_vco.log"
}

# lane NAME ...: the decks one after another, stopping at the first failure
lane() {
  local deck
  for deck in "$@"; do
    simulate "$deck"
  done
}

# simulate NAME: runs $dir/NAME.sp, records its CPU time, and fails on any
# ngspice error or failed measurement
simulate() {
  local name=$1
  local log=$dir/$name.log
  (cd "$dir" && /usr/bin/time -f "%U %S" -o "$name.cpu" ngspice -b "$name.sp" > "$log" 2>&1) \
    || { tail -20 "$log" >&2; fail 1 "ngspice failed on $name, see $log"; }
  local errors
  errors=$(grep -i "error\|fatal\|timestep too small\|aborted\|unable to open\|failed\|no such vector\|non-existent\|unknown subckt" "$log" || true)
  [ -z "$errors" ] || { echo "$errors" | head >&2; fail 1 "ngspice reported errors on $name, see $log"; }
}

# ------------------------------------------------------------------------------
# Parameter file from the characterisation logs
# ------------------------------------------------------------------------------

write_parameters() {
  local out=$1
  local filter=$dir/model_filter.log divider=$dir/model_divider.log sense=$dir/model_sense.log
  local window=$dir/model_window.log
  local charge=$dir/model_charge.log vco=$dir/model_vco.log pfd=$dir/model_pfd.log

  [ "$(grep -c '^vpre_point ' "$filter")" = 3 ] || fail 1 "preset levels missing in $filter"
  [ "$(grep -c '^filter_point ' "$filter")" = 1 ] || fail 1 "filter values missing in $filter"
  [ "$(grep -c '^preset_step ' "$filter")" = 6 ] || fail 1 "preset steps missing in $filter"
  [ "$(grep -c '^divider_point ' "$divider")" = 1 ] || fail 1 "divider timing missing in $divider"
  [ "$(grep -c '^window_point ' "$window")" = 1 ] || fail 1 "window sampler delay missing in $window"
  [ "$(grep -c '^sense_point ' "$sense")" = 2 ] || fail 1 "sense thresholds missing in $sense"
  [ "$(grep -c '^pfd_point ' "$pfd")" = 1 ] || fail 1 "PFD reset delay missing in $pfd"
  [ "$(grep -c '^pump_delay ' "$pfd")" = 1 ] || fail 1 "pump delays missing in $pfd"
  [ "$(grep -c '^pump_cycle ' "$pfd")" = 1 ] || fail 1 "pump cycle charge missing in $pfd"
  [ "$(grep -c '^pump_up ' "$charge")" = 1 ] || fail 1 "pump UP current missing in $charge"
  [ "$(grep -c '^pump_dn ' "$charge")" = 1 ] || fail 1 "pump DN current missing in $charge"
  [ "$(grep -c '^dac_trim ' "$charge")" = 3 ] || fail 1 "DAC trim points missing in $charge"
  [ "$(grep -c '^dac_code ' "$charge")" = 18 ] || fail 1 "DAC codes missing in $charge"
  [ "$(grep -c '^dac_pulse ' "$charge")" = 4 ] || fail 1 "DAC pulse edges missing in $charge"
  [ "$(grep -c '^dac_settle ' "$charge")" = 2 ] || fail 1 "DAC settling runs missing in $charge"
  [ "$(grep -c '^vco_point ' "$vco")" = 48 ] || fail 1 "ring points missing in $vco"

  awk -v out="$out" -v corner="${SIGNOFF_CORNER:-?}" '
    function need(ok, what) { if (!ok) { print "model: " what > "/dev/stderr"; failed = 1; exit 1 } }
    FILENAME ~ /model_filter/ && $1 == "vpre_point"   { vpre[$2] = $3 }
    FILENAME ~ /model_filter/ && $1 == "filter_point" { r = $2; c1 = $3; c2 = $4 }
    FILENAME ~ /model_filter/ && $1 == "preset_step"  { steps++; target[steps] = $2; size[steps] = $3; settle[steps] = $4; final[steps] = $5 }
    FILENAME ~ /model_divider/ && $1 == "divider_point" {
      rise = $2; high = $3; fall = $4; gon = $5; gend = $6; goff = $7; whigh = $8; wfall = $9; wrise = $10
    }
    FILENAME ~ /model_window/ && $1 == "window_point" { wsample = $2 }
    FILENAME ~ /model_sense/ && $1 == "sense_point" { th[$2] = $3 }
    FILENAME ~ /model_pfd/ && $1 == "pfd_point"     { reset = $2 }
    FILENAME ~ /model_pfd/ && $1 == "pump_delay"    { updelay = $2; dndelay = $3 }
    FILENAME ~ /model_pfd/ && $1 == "pump_cycle"    { lead = $2; qcycle = $3 }
    FILENAME ~ /model_charge/ && $1 == "pump_up"    { up[$2] = $3 }
    FILENAME ~ /model_charge/ && $1 == "pump_dn"    { dn[$2] = $3 }
    FILENAME ~ /model_charge/ && $1 == "dac_trim"   { trim[$2] = $3 }
    FILENAME ~ /model_charge/ && $1 == "dac_code"   { code[$2] = $3 }
    FILENAME ~ /model_charge/ && $1 == "dac_pulse"  {
      levels = levels sprintf(" %g", $2)
      ondelay = ondelay sprintf(" %.6g", $3)
      offdelay = offdelay sprintf(" %.6g", $4)
      qclose = qclose sprintf(" %.6g", $5)
      qopen = qopen sprintf(" %.6g", $6)
      if (!($3 > 0 && $3 < 2e-9 && $4 > 0 && $4 < 2e-9)) late = 1
    }
    FILENAME ~ /model_charge/ && $1 == "dac_settle" {
      number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
      if ($3 !~ number || $4 !~ number) unread = unread " " $2
      settle[$2] = $3
      settled[$2] = $4 < 0.01
    }
    FILENAME ~ /model_vco/ && $1 == "vco_point"     { f[$2, $3] = $4; if (!($3 in seen)) { seen[$3] = 1; volts = volts " " $3 } }
    END {
      if (failed) exit 1
      need(gend == 1, "the DAC gate lasts " gend " clock periods, not one")
      need(whigh >= 2 && whigh <= 4, "the lock window lasts " whigh " clock periods")
      need(wrise > 0 && wrise < 2e-9, "the lock window rises " wrise " s after the divider edge, outside 0 to 2 ns")
      need(wsample > 0 && wsample < 2e-9, "the window sampler delay of " wsample " s, outside 0 to 2 ns")
      need(r > 0 && c1 > 0 && c2 > 0, "filter values not positive")
      need(up[16] > 0 && dn[16] > 0, "pump currents not positive")
      need(vpre["high"] > vpre["search"] && vpre["search"] > vpre["low"], "the preset levels are not in order")
      # Each step is taken as exp(-t/tau) to 1 mV, and each direction gets the
      # slowest of its steps, so the model never settles before the schematic.
      for (k = 1; k <= steps; k++) {
        need((target[k] in vpre) && (final[k] - vpre[target[k]])^2 < 1e-6,
             "preset step " k " ends at " final[k] " V, not at its level " vpre[target[k]] " V")
        need(size[k]^2 > 0.05^2 && settle[k] > 0, "preset step " k " of " size[k] " V settles in " settle[k] " s")
        tau = settle[k] / log((size[k] > 0 ? size[k] : -size[k]) / 1e-3)
        if (size[k] > 0 && tau > rise_tau) rise_tau = tau
        if (size[k] < 0 && tau > fall_tau) fall_tau = tau
        if (settle[k] > slowest) slowest = settle[k]
      }
      need(rise_tau > 0 && fall_tau > 0, "preset steps lack a rise or a fall")
      need(updelay > 0 && updelay < 2e-9 && dndelay > 0 && dndelay < 2e-9,
           "pump delays of " updelay " and " dndelay " s, outside 0 to 2 ns")
      need(!late, "DAC current delays outside 0 to 2 ns:" ondelay " and" offdelay " s")
      need(unread == "", "DAC settling figures that are not numbers:" unread)
      need(("enable" in settle) && ("code" in settle), "DAC settling runs missing")
      need(settled["enable"] && settled["code"], "the DAC current ends a settling run more than 1% from its final value")
      need(settle["enable"] > -1e-9 && settle["code"] > -1e-9 && settle["code"] < 20e-6,
           "DAC settling time constants of " settle["enable"] " and " settle["code"] " s")
      unit = trim[32] / 34
      need(unit > 0, "DAC current not positive")
      printf "# Loop model parameters at corner %s, written by benches/model.sh from its\n", corner > out
      printf "# characterisation runs.\n\n" > out
      printf "%-26s= %.6g\n", "fref_hz", 50e6 > out
      printf "%-26s= %.6g\n", "ref_duty", 0.5 > out
      printf "%-26s= %.6g\n", "filter_r_ohm", r > out
      printf "%-26s= %.6g\n", "filter_c1_f", c1 > out
      printf "%-26s= %.6g\n", "filter_c2_f", c2 > out
      printf "%-26s= %.6g\n", "vpre_search_v", vpre["search"] > out
      printf "%-26s= %.6g\n", "vpre_low_v", vpre["low"] > out
      printf "%-26s= %.6g\n", "vpre_high_v", vpre["high"] > out
      printf "%-26s= %.6g\n", "preset_tau_rise_s", rise_tau > out
      printf "%-26s= %.6g\n", "preset_tau_fall_s", fall_tau > out
      printf "%-26s= %.6g\n", "pfd_reset_delay_s", reset > out
      printf "%-26s= %.6g\n", "pump_up_code16_a", up[16] > out
      printf "%-26s= %.6g\n", "pump_dn_code16_a", dn[16] > out
      printf "%-26s= %.6g\n", "pump_up_delay_s", updelay > out
      printf "%-26s= %.6g\n", "pump_dn_delay_s", dndelay > out
      # charge of the PFD bench cycle beyond the UP and DN pulses of the static currents
      edge = qcycle - (up[16] * reset - dn[16] * (lead + reset))
      printf "%-26s= %.6g\n", "pump_edge_charge_code16_c", edge > out
      printf "%-26s= %.6g\n", "dac_unit_code16_a", unit > out
      printf "%-26s= %.6g\n", "dac_gain_trim0", trim[0] / trim[32] > out
      printf "%-26s= %.6g\n", "dac_gain_trim32", 1 > out
      printf "%-26s= %.6g\n", "dac_gain_trim63", trim[63] / trim[32] > out
      # INL against the straight line through code 34, between the measured
      # codes by linear interpolation
      line = ""
      last = 1
      for (c = 1; c <= 67; c++) {
        if (c in code) { last = c; current = code[c] }
        else {
          for (upper = c + 1; !(upper in code); upper++) ;
          current = code[last] + (code[upper] - code[last]) * (c - last) / (upper - last)
        }
        line = line sprintf(" %.4f", current / (code[34] / 34) - c)
      }
      printf "%-26s=%s\n", "dac_inl_lsb", line > out
      printf "%-26s= %.6g\n", "dac_gate_on_delay_s", gon > out
      printf "%-26s= %.6g\n", "dac_gate_off_delay_s", goff > out
      printf "%-26s=%s\n", "dac_pulse_v", levels > out
      printf "%-26s=%s\n", "dac_current_on_delay_s", ondelay > out
      printf "%-26s=%s\n", "dac_current_off_delay_s", offdelay > out
      printf "%-26s=%s\n", "dac_close_charge_code34_c", qclose > out
      printf "%-26s=%s\n", "dac_open_charge_code34_c", qopen > out
      # An overshoot gives a time constant just below zero, which the model
      # takes as a step.
      printf "%-26s= %.6g\n", "dac_enable_tau_s", (settle["enable"] > 0 ? settle["enable"] : 0) > out
      printf "%-26s= %.6g\n", "dac_code_tau_s", (settle["code"] > 0 ? settle["code"] : 0) > out
      printf "%-26s= %.6g\n", "sense_threshold_code16_v", th[16] > out
      printf "%-26s= %.6g\n", "sense_trim_step_v", (th[16] - th[20]) / 4 > out
      printf "%-26s= %.6g\n", "div_rise_delay_s", rise > out
      printf "%-26s= %.6g\n", "div_fall_delay_s", fall > out
      printf "%-26s= %d\n", "div_high_periods", high > out
      printf "%-26s= %.6g\n", "win_rise_delay_s", wrise > out
      printf "%-26s= %.6g\n", "win_fall_delay_s", wfall > out
      printf "%-26s= %d\n", "win_high_periods", whigh > out
      printf "%-26s= %.6g\n", "win_sample_delay_s", wsample > out
      printf "%-26s=%s\n", "vco_v", volts > out
      n = split(substr(volts, 2), v, " ")
      for (b = 0; b < 16; b++) {
        line = ""
        for (i = 1; i <= n; i++) line = line sprintf(" %.6e", f[b, v[i]])
        printf "%-26s=%s\n", "vco_band" b "_hz", line > out
      }
      printf "preset_settle_ns = %.1f\n", slowest * 1e9
      printf "preset_tau_rise_ns = %.1f\n", rise_tau * 1e9
      printf "preset_tau_fall_ns = %.1f\n", fall_tau * 1e9
    }
  ' "$dir/model_filter.log" "$dir/model_pfd.log" "$dir/model_divider.log" "$dir/model_window.log" \
    "$dir/model_sense.log" \
    "$dir/model_charge.log" "$dir/model_vco.log"
}

main "$@"; exit

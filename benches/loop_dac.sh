#!/usr/bin/env bash
# ==============================================================================
# loop_dac.sh    settled runs with the DAC on and off, sourced by loop.sh
# ==============================================================================

# Each run starts settled at its word: the phase model's first divider edge
# falls 13 VCO periods and the divider's delay after the start, and the
# reference (34/32) periods later with the DAC on, where its mean code
# cancels the DN charge, or with it at once with the DAC off, where UP and
# DN balance. The phase detector is guided to its reset state, since an
# operating point left to itself can settle with DN set and pull vctrl down
# until the first reference edge; guiding upb and dnb as well kept one run's
# operating point from converging. The figures are taken from 0.2 to 0.68 us,
# so that the last reference edge has its divider edge and its swing window,
# up to 8 ns after it, inside the 0.7 us run.

# compare_decks WORD [SEED]: the decks of one word with the DAC on and off.
# With SEED, a word whose runs are done, each deck's operating point starts
# from that of the run with the same DAC state, because the operating point
# with the DAC off at word B found no solution by itself at tt.
compare_decks() {
  local word=$1 seed=${2:-} state hz vlock tstep
  if [ "$word" = a ]; then hz=$word_a_hz vlock=$vlock_a tstep=1; else hz=$word_b_hz vlock=$vlock_b tstep=1p; fi
  for state in 1 0; do
    local name=loop_dac${state}_$word tref0
    tref0=$(calc "printf \"%.6e\", (13 + $state * 34 / 32) / $hz + $div_delay_ps * 1e-12")
    {
      echo ".ic v(vctrl)=$vlock v(xcore.vc1)=$vlock v(ph)=0"
      echo ".nodeset v(xcore.up)=0 v(xcore.dn)=0"
      [ -z "$seed" ] || operating_point "$dir/loop_dac${state}_$seed.log"
    } > "$dir/$name.inc"
    settle_deck "$name" "$compare_length" "$dir/$name.inc" ""
    with_stimulus "$name" ".param tref0=$tref0 ten=1n trst=2n tstep=$tstep dacen=$state vstart=$vdd"
  done
}

# operating_point LOG: .nodeset lines for the analog nodes of the DAC, pump,
# bias and sense from the operating point that ngspice listed in LOG
operating_point() {
  local lines
  lines=$(awk '/^Initial Transient Solution/ { listing = 1; next }
    listing && NF == 2 && $1 ~ /^xcore\.(xdac|xpump|xbias|xsense)\./ { printf ".nodeset v(%s)=%s\n", $1, $2 }' "$1")
  [ -n "$lines" ] || fail 1 "compare: no operating point in $1"
  echo "$lines"
}

# compare_word WORD [SEED]: the two runs of one word side by side
compare_word() {
  compare_decks "$@"
  (simulate "loop_dac1_$1") &
  local pid=$!
  (simulate "loop_dac0_$1") || fail 1 "compare: loop_dac0_$1 failed"
  wait "$pid" || fail 1 "compare: loop_dac1_$1 failed"
}

# two at a time, word A first
run_compare() {
  compare_word a
  compare_word b a
}

# The loop model runs the same cycles beside each run: the same word, band,
# pump code and trim, the DAC on or off, and its first reference edge where
# the run has it. Its parameters are the model bench's characterisation of
# the blocks at this corner, in $dir/model.params, made here when no other
# mode has made them. Each figure of a run is followed by the model's, and
# the swing ratio is the model's swing at the longest lead over the run's.
report_compare() {
  local model=$root/build/model/ladmodel from=0.2e-6 to=0.68e-6
  if [ -n "${characterisation_pid:-}" ]; then
    parameters
  elif [ ! -s "$dir/model.params" ]; then
    characterise
    parameters
  fi
  model_binary

  local word state
  for word in a b; do
    local hz=$word_a_hz frac=47186
    [ "$word" = a ] || { hz=$word_b_hz; frac=65169; }
    for state in 1 0; do
      local name=loop_dac${state}_$word prefix=dac_on_$word switch=on
      [ "$state" = 1 ] || { prefix=dac_off_$word; switch=off; }
      local wave=$dir/$name.txt figures=$dir/$name.figures
      measure "$figures.phase" phase "$wave" --ref "v(ref)" --div "v(div)" --level "$level" --window "$from" "$to"
      measure "$figures.ripple" ripple "$wave" --signal "v(vctrl)" --period 20e-9 --window "$from" "$to"
      measure "$figures.rate" rate "$wave" --phase "v(ph)" --target-hz "$hz" --window "$from" "$to" --tie
      measure "$figures.swing" swing "$wave" --ref "v(ref)" --div "v(div)" --signal "v(vctrl)" --level "$level" \
        --window "$from" "$to"
      {
        awk '$1 != "ref_edges"' "$figures.phase"
        awk '$1 == "ripple_mv"' "$figures.ripple"
        awk '$1 == "window1_tie_rms_ps" { print "tie_rms_ps = " $3 }' "$figures.rate"
        cat "$figures.swing"
      } > "$figures"

      local first_ref
      set_number first_ref "$(ladmeas edges "$wave" "v(ref)" --level "$level" | awk 'NR == 1')"
      "$model" "$dir/model.params" compare 13 "$frac" "$band" "$icp" "$switch" "$from" "$to" "$first_ref" \
        > "$dir/$name.model" 2>&1 \
        || { tail -5 "$dir/$name.model" >&2; fail 1 "model: $name failed, see $dir/$name.model"; }

      awk -v p="$prefix" -v cpu="$(cpu_of "$name")" '
        FNR == NR { if ($2 == "=") model[$1] = $3; next }
        $2 == "=" {
          print p "_" $0
          if (!($1 in model)) { print "compare: no " $1 " from the model" > "/dev/stderr"; bad = 1; exit }
          print "model_" p "_" $1 " = " model[$1]
          if ($1 == "swing_max_lead_mv") ratio = model[$1] / $3
        }
        END {
          if (bad) exit 1
          printf "%s_swing_ratio = %.3f\n", p, ratio
          printf "cpu_%s_s = %s\n", p, cpu
          printf "cpu_model_%s_s = %.1f\n", p, model["cpu_s"]
        }' "$dir/$name.model" "$figures" > "$figures.out" || fail 1 "compare: $name incomplete"
      figures "$figures.out" "" "${prefix}_lead_mean_ps" "${prefix}_tie_rms_ps" "${prefix}_swing_ratio"
    done
  done
}

#!/usr/bin/env bash
# ==============================================================================
# loop_dac.sh    settled runs with the DAC on and off, sourced by loop.sh
# ==============================================================================

# Each run starts settled at its word: the phase model's first divider edge
# falls 13 VCO periods and the divider's delay after the start, and the
# reference (34/32) periods later with the DAC on, where its mean code
# cancels the DN charge, or with it at once with the DAC off, where UP and
# DN balance. The first 0.2 us are left out.
compare_decks() {
  local word state
  for word in a b; do
    local hz vlock tstep
    if [ "$word" = a ]; then hz=$word_a_hz vlock=$vlock_a tstep=1; else hz=$word_b_hz vlock=$vlock_b tstep=1p; fi
    for state in 1 0; do
      local name=loop_dac${state}_$word tref0
      tref0=$(calc "printf \"%.6e\", (13 + $state * 34 / 32) / $hz + $div_delay_ps * 1e-12")
      echo ".ic v(vctrl)=$vlock v(xcore.vc1)=$vlock v(ph)=0" > "$dir/$name.inc"
      settle_deck "$name" "$compare_length" "$dir/$name.inc" ""
      with_stimulus "$name" ".param tref0=$tref0 ten=1n trst=2n tstep=$tstep dacen=$state vstart=$vdd"
    done
  done
}

# two at a time
run_compare() {
  compare_decks
  local word
  for word in a b; do
    simulate "loop_dac1_$word" &
    local pid=$!
    simulate "loop_dac0_$word" || fail 1 "compare: loop_dac0_$word failed"
    wait "$pid" || fail 1 "compare: loop_dac1_$word failed"
  done
}

report_compare() {
  local word state
  for word in a b; do
    local hz=$word_a_hz
    [ "$word" = a ] || hz=$word_b_hz
    for state in 1 0; do
      local name=loop_dac${state}_$word prefix=dac_on_$word
      [ "$state" = 1 ] || prefix=dac_off_$word
      local wave=$dir/$name.txt
      ladmeas phase "$wave" --ref "v(ref)" --div "v(div)" --level "$level" --window 0.2e-6 0.7e-6 \
        | awk -v p="$prefix" '$1 != "ref_edges" { print p "_" $0 }'
      ladmeas ripple "$wave" --signal "v(vctrl)" --period 20e-9 --window 0.2e-6 0.7e-6 \
        | awk -v p="$prefix" '$1 == "ripple_mv" { print p "_" $0 }'
      ladmeas rate "$wave" --phase "v(ph)" --target-hz "$hz" --window 0.2e-6 0.7e-6 --tie \
        | awk -v p="$prefix" '$1 == "window1_tie_rms_ps" { print p "_tie_rms_ps = " $3 }'
      ladmeas swing "$wave" --ref "v(ref)" --div "v(div)" --signal "v(vctrl)" --level "$level" \
        --window 0.2e-6 0.7e-6 | sed "s/^/${prefix}_/"
      echo "cpu_${prefix}_s = $(cpu_of "$name")"
    done
  done
}

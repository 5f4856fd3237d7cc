# Model bench: lock window timed from the divider's power-up pulse

The lock window (win from dacgate) rises a few tenths of a nanosecond after each divider edge and falls on the third VCO edge after it. model_divider.sp takes the first rising edge of div in its run and times the window's rise from it. At tt the run starts with div low, and the first pulse follows a full count. At ss (1.71 V, 125 C) and at ff with 125 C and 1.71 V, the operating point that starts the run has div, gate and win high. The divider then gives a short pulse at 3.1 ns while win is still high from the start. The deck therefore pairs that pulse with the window of the next divider pulse, 4 clk periods later.

The table compares the window rise in the parameter file with the rise after the second divider pulse of the same deck (schematic, the composed deck rerun with the sign-off .spiceinit).

| Corner | win_rise_delay_s in the parameter file | Rise after the second pulse |
|---|---|---|
| tt | 0.221 ns | 0.221 ns |
| ss, 125 C | 9.51 ns | 0.279 ns |
| ff, 125 C, 1.71 V | 6.37 ns | 0.216 ns |
| ss, -40 C | 0.333 ns | not rerun, the window rises after the first pulse |

## Effect

At ff with 125 C and 1.71 V the model's window runs from 6.37 ns after the divider edge to 3 VCO periods plus 0.46 ns (9.03 ns at 350 MHz). At N = 7 and F = 0 the settled lead lies between 0.49 and 4.45 ns, so none of 6138 settled reference edges falls inside it. The logic's sequence is otherwise correct. The gain measurement fills the pump table with codes 12 and 13, the search chooses band 1 (348.0 MHz at the search level, 0.6% below the word), and the loop settles at 349.95 MHz with vctrl at 0.722 V. After the 128-cycle blanking, four misses in 16 cycles count as loss of lock and start a new search. This repeats every 9.5 us, so lock is never declared within 1 ms. At 700 MHz the window's fall (4.75 ns) comes before its rise, and the model's window then stays high across the reference edge. The failure therefore shows only at the low end of the range.

At ss the 9.51 ns rise comes after the fall at every word (at most 9.34 ns, at 350 MHz), so the window is high at every reference edge. All 16288 settled edges at N = 13, F = 47186 were inside, and the lock flag in the ss figures of the model bench proves nothing about the lock detector.

This is a characterisation fault, not a design fault. The band plan reaches the bottom of the range, the search picks the right band, and the pump codes give 2.52 to 2.71 MHz of bandwidth.

The table gives the figures of the model (ladmodel figures) on the ff and ss parameter files with only win_rise_delay_s replaced by the second-pulse value. These runs were made outside the bench and are not sign-off figures.

| Figure | ff, 125 C, 1.71 V | ss, 125 C, bench | ss, 125 C, corrected window |
|---|---|---|---|
| lock at N = 7, F = 0 | 375 us, band 1, pump code 12 | | |
| settle_in_band_us | 1.60 | 1.78 | 1.76 |
| settle_band_cross_us | 7.92 | 8.60 | 8.60 |
| frac_spur_dbc | -34.44 | -40.21 | -38.61 |
| dsm_psd_error_db | 0.608 | 0.416 | 0.415 |

## Proposed fix

model_divider.sp should time div, gate and win on a divider pulse that follows a full count, for example the third rising edge of div, with a check that 8 clk periods separate it from the edge before and with the run lengthened to hold it. model.sh should require win_rise_delay_s to lie between 0 and 2 ns, as it does for the pump and DAC delays, so that a window paired with the wrong pulse fails the bench. The ss lock figures should be taken again once the window is measured on a full count.

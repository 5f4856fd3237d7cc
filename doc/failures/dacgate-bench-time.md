# dacgate bench: run time

The bench simulates 1411 MOSFETs, 840 of them in the divider and 336 in dacgate, while the DAC on the gate is 168 instances because its units are multiplied devices. The old deck's two transients took 469 s of CPU at tt when rerun by hand (186 s for 80 ns at 700 MHz and 283 s for 150 ns at 350 MHz). About 4.5 Newton iterations were spent on each time point, and device evaluation took nearly two thirds of the time. The point-by-point measurement loop took 2 s, so it was not the cost.

The table below gives the 80 ns pass at 700 MHz (schematic, tt, by hand on the bench's deck) with each setting tried. The scatter is the largest change of a gate width or window on any one edge against the old setting.

| Setting | CPU (s) | Time points | Scatter (ps) |
|---|---|---|---|
| Sparse, trtol 1 (old) | 186 | 3687 | 0 |
| KLU | 198 | 3680 | 16 |
| KLU, xtrtol 3 | 142 | 2381 | 20 |
| KLU, bypass, xtrtol 3 (chosen) | 92 | 2404 | 24 |
| Sparse, bypass, xtrtol 3 | 147 | 2405 | 25 |
| KLU, bypass, xtrtol 7 | 77 | 1897 | 47 |
| KLU, bypass, xtrtol 7, 1 ns step cap | 80 | 1834 | 81 |

KLU alone, which leaves the step control as it was, moves the edges by 16 ps, so about 20 ps is the resolution of these runs rather than an error of the faster settings. At 350 MHz a 300 ps step cap instead of 100 ps took 9% fewer time points but 2% more CPU, so the cap was kept. The bench also saves only the vectors it measures and measures with meas instead of a loop over every point. It now runs 92 ns and 180 ns, longer than before, to check 8 whole divider cycles in each pass. Through sign-off the whole bench now takes 209 to 274 s of CPU a corner (two runs each at tt, ss and ff, with the machine's other runs beside them).

A later attempt replaced alterparam and reset by altering the clock source and the period reference in place, so that the second pass would not parse and set up the circuit again. At ff the bench then took 369 s of CPU against 350 s for the old deck run beside it by hand (load about 4.5). The 700 MHz pass took 156 and 158 s, and the 350 MHz pass 212 s without the reset against 190 s with it, with each figure within 0.1 ps. The set-up costs only a few seconds, so the reset stays.

# Model bench: the characterisation's CPU

The characterisation runs in the model bench at every corner, in the loop bench at every corner and in the fault that narrows the filter's R. At ff it took 1156 s of CPU (model bench, schematic, machine load about 7), of which the ring's 48 tuning points took 669 s, model_charge.sp 328 s, model_divider.sp 86 s and model_sense.sp 57 s.

## Causes

Each ring point starts from its own operating point and runs for 3.3 ns and 4.6 periods of the band's previous point, or of 6 ns at the band's first point. The previous point is 1.3 to 1.75 times slower than this one, so the runs went 1.3 to 2.7 periods beyond the fourth crossing that the measurement needs, and the first point of a band ran for 30.9 ns where 10 to 22 ns would do at ff.

Every operating point in the decks ended in dynamic gmin stepping after 400 failed Newton iterations, and each gmin step was allowed 200 iterations. The charge deck holds 23 operating points and 6 transients, each of which starts from one. Profiled with the CPU read after each analysis, its points took 5 to 9 s each at ff, 163 of the deck's 421 s with the machine at a load of about 8, and its four DAC pulse transients at a 10 ps step limit 181 s.

## Fix

A ring point's first run now stops as soon as it has four rising crossings wholly after 3 ns, checked from 3.3 ns and 3.2 guessed periods on and then every 0.3 of one, but keeps the step limit and the bound of the old run. The guess is the period at the same voltage in the deck's previous band. The stops test a time ramp on a source of their own, because a stop on time itself sets a breakpoint and moved the points by up to 0.07%. With this alone all 48 points at ff were identical to the old deck's. Every deck with operating points now skips the plain Newton try and allows 50 iterations a gmin step (2050 Newton iterations for the charge deck's two pump points at ff against 4231, with the same currents to six digits). The ring points then move by up to 0.03%, which is what a change at the level of the solver's tolerance moves them by.

## Result

The table gives the CPU in seconds of each deck in the model bench (`signoff sim signoff/ladfrac.toml model --corner tt` and `--corner ff`, schematic) before the change (commit c29e2a7) and after it (commit c9a52be). The machine was shared with other runs at a load of about 4, and about 7 for the ff run before. The divider deck runs the same transient as before and took 14% more CPU in the later ff run, so the load did not favour the new runs.

| Deck | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| model_vco_0 and model_vco_1 | 290.1 | 145.3 | 668.9 | 352.2 |
| model_charge | 284.4 | 181.6 | 328.1 | 289.8 |
| model_divider | 75.5 | 71.8 | 86.0 | 97.9 |
| model_sense | 48.5 | 46.3 | 56.5 | 59.7 |
| model_filter, model_pfd and model_window | 18.5 | 16.1 | 16.2 | 16.8 |
| cpu_characterisation_s | 716.9 | 461.2 | 1155.7 | 816.5 |

At tt all 48 ring points and every figure of the parameter file but six are identical, and those six moved by 0.0012% (a DAC edge charge) or 0.013 ps (five delays). At ff the ring points moved by up to 0.066% (band 8), one DAC edge charge by 0.0007%, and the rest is identical. The model's figures at tt are identical. At ff the bandwidth reads 1.9298 to 2.4997 MHz against 1.9292 to 2.4996, the phase margin 51.273 to 52.481 degrees against 51.271 to 52.481, the in-band settling 1.06 against 1.08 us, the band-crossing settling 8.40 against 8.32 us, the divider noise shape 0.7776 against 0.7779 dB, and the spur -42.749 dBc in both.

The model bench at ss after the change gave all 48 ring points and cpu_characterisation_s 674.6, with no run before it in the same session. The longer runs for slow rings were tried on the ff deck of band 0 with the first guess cut from 6 to 1 ns, so that each point outran its bound. The old and new decks gave the same three points (218.357, 386.289 and 508.021 MHz) in 55 and 47 s of CPU.

The ring's 48 points, whose step limits move them by up to 0.7%, and the charge deck's four DAC pulse transients at a 10 ps step limit (181 of 421 s in a profile of the old deck at ff, against 163 s for its operating points) are now most of the cost, and the characterisation is 36% cheaper at tt and 29% at ff, short of the half aimed at.

## Attempts not kept

The figures in the table are from the composed ff decks of the model bench, run by hand one or two at a time.

| Change | Result |
|---|---|
| ring step limit of a 10th, 20th, 30th, 40th, 60th or 80th of the period (band 8, 0.85 V) | 669.68, 669.44, 670.66, 672.34, 673.83, 674.34 MHz, so the step moves the frequency by up to 0.7% and the old limits stay |
| one run through the three voltages of a band with stop and resume | the ring takes over 10 ns to settle after a step of vctrl, and settles 0.2% below the reading 3 ns after a cold start at the same step limit |
| bypass=1 on the ring | half the CPU, but 0.26% on the frequency |
| rshunt=1e12 on the ring | the same Newton iterations, 0.02% on the frequency |
| source stepping for the charge deck's points (gminsteps=0) | source stepping failed, and each point took 2.3 times as long |
| dc sweep of the DAC code | gmin stepping at every code, slower than 18 separate points |
| KLU in the sense deck | 44.6 against 42.2 s of CPU, same thresholds |
| divider step limit of 40 ps against 20 ps | the delays move by 16 to 19 ps |

The first version of the staged ring run counted crossings as the old deck does, with the point after the crossing later than 3 ns, and stopped as soon as it had four. At band 7 and 0.55 V the fourth crossing then lay in the last interval of the run and its measurement failed, which model.sh caught as an ngspice error. The count now takes only crossings whose earlier point is after 3 ns and leaves out the last two intervals, and the deck stops with an error if either crossing of a point it measures is missing.

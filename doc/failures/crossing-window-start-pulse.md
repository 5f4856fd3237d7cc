# Model bench: lock window timed from the divider's power-up pulse

The lock window (win from dacgate) rises a few tenths of a nanosecond after each divider edge and falls on the third VCO edge after it. model_divider.sp took the first rising edge of div in its run and timed div, gate and win from it. The operating point that starts the run is not the same at every corner. At tt, div starts low and its first pulse follows a full count of 8. At ss (1.71 V, 125 C) and at ff with 125 C and 1.71 V, div, gate and win start high. The divider then gives a short pulse at about 3.1 ns while win is still high, and the deck paired that pulse with the window of the next one. At ff (1.89 V, -40 C) the divider starts with a modulus of 4 for two counts, so the pulse timed there also followed a short count, although its window was the right one.

The table gives the rising edges of div up to the pulse that is now timed (schematic, the onset lines of the model bench runs named below).

| Corner | Rising edges of div | Clock periods between them | Pulse timed before | Pulse timed now |
|---|---|---|---|---|
| tt | 13.95, 26.26 ns | 8 | first | second |
| ss | 3.39, 12.62, 24.93 ns | 6, 8 | first (start-up) | third |
| ff | 6.14, 12.29, 18.44, 30.75 ns | 4, 4, 8 | first | fourth |
| ff, 125 C, 1.71 V | 3.14, 9.30, 21.60 ns | 4, 8 | first (start-up) | third |

## Fix

The deck now times div, gate and win on the first pulse that comes 8 clock periods after the pulse before it, and it looks for that pulse among the first four. Win must also be below mid-supply at that pulse's edge. When either condition fails, the deck prints a divider_error line and ends ngspice with exit status 1, so the model bench stops. A 28 ns run at ff, in which the fourth pulse is missing, was checked to stop this way. The run is 40 ns instead of 46 ns, and the window of the latest pulse timed (the fourth at ff) falls at 35.4 ns. The divider_point fields and their meaning are unchanged, and a divider_pulse line gives the pulse timed and its count.

The table gives the deck's CPU time (user and system, one thread) in the model bench runs, on a machine shared with other runs.

| Corner | Before | After |
|---|---|---|
| tt | 89.7 s | 57.3 s |
| ss | 89.1 s | 70.3 s |
| ff | 100.2 s | 60.8 s |
| ff, 125 C, 1.71 V | 67.4 s | 66.8 s |

## Figures

The table compares the parameters taken from the divider deck (schematic). Before are the model bench runs on commit bf00b2d in build/signoff-model-tt, build/signoff-model-ss and build/signoff-model-ff, and the run at ff, 125 C and 1.71 V in build/signoff-model-ff-hot. After are the runs `signoff sim signoff/ladfrac.toml model --corner C -j 1 --out build/signoff-divwin-C` at tt, ss and ff, and the same with `--corner ff --at temp=125 --at vdd=1.71 --out build/signoff-divwin-ff-hot`. Every other divider field moved by less than 0.6 ps.

| Corner | win_rise_delay_s | dac_gate_on_delay_s | dac_gate_off_delay_s |
|---|---|---|---|
| tt | 0.2212 to 0.2212 ns | 0.5917 to 0.5912 ns | 0.4923 to 0.4923 ns |
| ss | 9.510 to 0.2789 ns | 0.8146 to 0.8167 ns | 0.6925 to 0.6889 ns |
| ff | 0.1919 to 0.1918 ns | 0.4577 to 0.4577 ns | 0.3742 to 0.3744 ns |
| ff, 125 C, 1.71 V | 6.370 to 0.2161 ns | 0.5451 to 0.5455 ns | 0.4553 to 0.4514 ns |

The after runs were made on a tree equal to commit ada31d0 with the new deck, so their model also takes the pump delays and the DAC pulse shape, and their figures differ from the earlier runs for that reason too. The window's own effect is given by the model of commit bf00b2d on the earlier parameter files with only the divider keys replaced by the new figures (model runs outside the bench, build/divwin-dev/iso-C). The table gives the three sets. Bandwidth and phase margin are the same in all of them (2.52 to 2.70 MHz and 53.3 to 53.7 degrees at tt, 2.45 to 2.62 MHz and 52.3 to 53.1 at ss, 2.80 to 2.90 MHz and 52.5 to 52.6 at ff, 2.52 to 2.71 MHz and 53.0 at ff, 125 C, 1.71 V).

| Corner | Run | Worst spur | In-band settling | Band-crossing settling | Divider noise |
|---|---|---|---|---|---|
| tt | before | -42.15 dBc | 1.36 us | 7.66 us | 0.635 dB |
| tt | window alone | -42.15 dBc | 1.36 us | 7.66 us | 0.635 dB |
| tt | after | -41.32 dBc | 1.36 us | 7.64 us | 0.966 dB |
| ss | before | -40.21 dBc | 1.78 us | 8.60 us | 0.416 dB |
| ss | window alone | -37.17 dBc | 1.76 us | 8.60 us | 0.415 dB |
| ss | after | lock lost at N = 13, F = 65472 | 1.76 us | 8.58 us | 0.549 dB |
| ff | before | -35.36 dBc | 1.04 us | 7.84 us | 0.584 dB |
| ff | window alone | -35.52 dBc | 1.04 us | 7.84 us | 0.584 dB |
| ff | after | -31.83 dBc | 1.04 us | 7.80 us | 1.055 dB |
| ff, 125 C, 1.71 V | before | no lock at N = 7 | no lock at N = 7 | no lock at N = 7 | 0.607 dB |
| ff, 125 C, 1.71 V | window alone | -34.51 dBc | 1.60 us | 7.92 us | 0.608 dB |
| ff, 125 C, 1.71 V | after | -32.91 dBc | 1.60 us | 7.90 us | 1.028 dB |

At ff with 125 C and 1.71 V the window now gates the reference edge, and the loop locks at every word of the bench. At ss the window gates it as well, and the bench run loses lock in the fractional-spur sweep at N = 13, F = 65472. The model then exits with status 1 and the bench reports none of its ss rows. This is the fault described in "Logic: lock window opens after the smallest lock lead", now at 125 C. The same parameter file and model keep lock with the former 9.51 ns window (-36.68 dBc) and with the window opened at the divider edge (-35.50 dBc), in model runs outside the bench (build/divwin-dev/tree-ss-oldwin and build/divwin-dev/tree-ss-win0). The ss lock figures of the earlier runs therefore did not test the lock detector.

The worst spur at ss moves by several decibels with picosecond changes of the gate delays. With the window at 0.279 ns and the earlier gate delays it is -38.61 dBc, with only the gate's on delay moved by 2 ps it is -41.72 dBc, and with both gate delays moved it is -37.17 dBc (model of commit bf00b2d, runs in build/divwin-dev/sens-*). The margin to the stretch goal at ss lies within that spread.

## Open

The model bench should also require win_rise_delay_s to lie between 0 and 2 ns, as it does for the pump and DAC delays. The loss of lock at ss needs the fix proposed in the note on the smallest lock lead. The crossing at ss, 1.71 V and -40 C has not been run with the new deck.

# Loop: the phase model against VCO-rate blocks at tt

The settling run replaces the ring, divider and dacgate with one phase model. That model makes the divider edge from the ring's integrated phase. It was accepted on the condition that a tt run gives the same lock figure and step response, within 5%, as a settling run with those blocks behavioural and clocked at the VCO rate. The loop bench's accept mode runs both side by side. The phase-model run is the settling run unchanged. The VCO-rate run is the same case with a sine ring of the phase model's tuning law (ring_b), the behavioural clock buffer (outbuf_b), the divider and modulator in one Verilator model clocked by that buffer (divider_b.sv) and a digital dacgate (dacgate_b). Both runs have the same band (14), pump code (6), start, reference, words, step at 1 µs, trim, 4 µs length, save list and charge path on transistors.

The VCO-rate blocks follow the present divider and dacgate. div is high for one clock period and the gate closes on its fall, and the code loads on the fourth clock edge after div. The divider edge and the gate are placed at the phase model's delays from the VCO edge (255.6 ps to the kit buffer's input, gate open 591.2 ps and closed 492.3 ps after its edges). The VCO-rate run caps its step at 10 ps rather than 50 ps. Its clock reaches the digital blocks through a bridge that sees an edge only at the next time point, which put the divider edge about 20 ps late at a 25 ps cap.

## Run

The figures come from `LOOP_MODE=accept signoff sim signoff/ladfrac.toml loop --corner tt -j 1 --out build/signoff-phaseaccept` (schematic charge path, behavioural ring, divider and dacgate). The run used commit 4faebc2 with the accept mode as committed in d2413d1. The working tree held the DAC's dummy out switches, whose devices are those of commit 7913c45.

The table below gives both runs over the lock windows.

| Figure | Phase model | VCO-rate blocks |
|---|---|---|
| Mean frequency error 3.0 to 3.5 µs (ppm) | 16.46 | 6.29 |
| Mean frequency error 3.5 to 4.0 µs (ppm) | 0.54 | −0.11 |
| Lock figure (ppm) | 16.46 | 6.29 |
| Mean lead of div, 3 to 4 µs (ps) | −1474.8 | −1478.4 |
| div after the VCO edge, 3 to 4 µs, mean and rms (ps) | 384.2, 3.7 | 387.8, 2.7 |
| CPU (s) | 586.5 | 2220.6 |

The mean frequencies of the 100 reference cycles after the step differ by at most 0.795% of the step (accept.step_error_pct, at 2.48 µs). The lock figures differ by 10.17 ppm (accept.lock_difference_ppm).

## Result

The step response holds the 5% with a wide margin. The lock figure does not. The two figures are 10.2 ppm apart, which is 62% of the phase model's figure and 10% of the 100 ppm limit.

## Cause

The lock figure is a mean frequency over 0.5 µs, so the 10.2 ppm between the runs is 5.1 ps of ring phase gained between the ends of the window. Over 3 to 4 µs the VCO-rate ring leads the phase model's by 6.7 ps on average (1.6 to 12.5 ps, 2.6 ps rms). 3.6 ps of that is its divider edge, which comes that much later after the VCO edge. From 3.0 to 3.5 µs that difference moves by 6.4 ps, of the same size. The divider edges of each deck scatter by 3 to 4 ps rms about their mean delay, from where they fall between time points, so a few picoseconds of phase between the two runs is the decks' own resolution.

A change well inside that resolution moves the phase model's lock figure by more than 5%. A copy of the run's composed phase-model deck with the target bridges ramping in 1 ps rather than 20 ps (ngspice alone, build/phaseaccept-dev/glitch) gave 23.66 and −6.27 ppm in the two windows. Its track lies within 0.97% of the step of the original run and within 0.70% of the VCO-rate run. The lock figure therefore cannot resolve 5% between these decks, and the difference found is within what the phase model's own numerics move.

## Gate pulse at each load in the phase model

While the target bits ramp at each load, the phase model's time since the target period sweeps back across the gate's window. gate then pulses to full supply for about 1.2 ps four VCO periods after every divider edge (for example at 3030.461 ns). The saved time points caught 96 of about 200 such pulses. The VCO-rate dacgate makes none. The 1 ps ramp run above shrinks the pulse twentyfold, and its figures show that the pulse does not cause the lock difference. The pulse is still a fault of the phase model, and the DAC on and off runs share it. Holding gate low while the target moves would remove it.

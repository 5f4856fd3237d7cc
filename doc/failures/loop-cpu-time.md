# Loop: the transistor runs took hours instead of minutes

The plan estimated 24 minutes of CPU for the 4 µs loop on transistors. The whole loop as built has about 1,700 kit devices, over half of them in the kit flip-flops of the divider and dacgate, and it steps at 25 ps or less with about four Newton iterations a step. The run with the KLU solver reached 2.03 µs in 133 minutes of CPU at tt, and the loop bench therefore applies the split run of the plan.

The first split run still cost about 90 minutes of CPU at tt for its settling run alone, on one thread, and CI on a clean clone took 116 minutes against its limit of 120. That settling run kept the ring, buffers, divider and dacgate behavioural but clocked at the VCO rate: behavioural sine outputs, a Verilator divider stepping on every VCO edge and XSPICE flip-flops in the dacgate, all under a 25 ps step cap.

## Fix

The settling run now has no event at the VCO rate. A phase model (spice/behavioural/phase_b.spice) integrates the fitted ring frequency into the ring's phase in VCO periods, makes the divider edge where that phase reaches the next edge's period count plus the divider's delay, opens the DAC gate there for one period at the frequency of that moment, and raises a load on the fourth VCO edge. The modulator and the code register in Verilator see two events a reference cycle. The decks set xtrtol=3 and write only the vectors that they measure. The step cap is 50 ps (doc/failures/loop-phase-model-steps.md). The settling run and the two cycles runs go side by side, and the four settled runs with the DAC on and off follow the cycles runs, two in each lane.

## Where the time goes

CPU seconds of each run at tt on one thread, measured in this session with the machine shared by other runs (load about 13 on 8 cores), so each figure is high by an unknown share:

| Run | What | CPU (s) |
|---|---|---|
| bands | ring, buffers and bias, all 16 bands at 0.90 V after a 200 ns cold start (first version, 20 ns a band) | 162 |
| fit | ring, buffers and bias, three tuning points in one 280 ns run | 56 to 69 |
| ring | ring, buffers and bias, 240 ns to the lock state | 52 to 56 |
| divider | ring from its state, divider and dacgate from 0 under uic, 80 ns | 183 |
| start | whole loop on transistors from lock, 45 ns | 233 |
| settling, 1 ns cap | phase model, 4 µs | 556 |
| settling, 50 ps cap | phase model, 4 µs | more than 2,940, stopped unfinished |

The phase model with a 1 ns cap ran the 4 µs in 9 minutes but did not lock, because its edges fell between steps. With the 50 ps cap that accuracy needs, the step count rises to about 80,000 and the charge path on transistors, at about 19 ms a step, sets the cost, so the settling run is not yet cheaper than the first split run's. A cap only near the edges needs a breakpoint ahead of each divider edge, which ngspice's behavioural sources cannot set, and pulse sources with breakpoints every 40 ps near each reference edge cost more than the plain cap, since ngspice restarts with a small step after each breakpoint. A code model that predicts the next edge from the integrated phase and sets a breakpoint there is the next step. Until then the bench runs its prelude (bands, fit, ring, divider and start, about 11 minutes of CPU), then the settling run in one lane and each cycles run followed by two settled runs in two others.

## Shorter split run

The settling run now covers only what the lock row needs. It starts from the lock preset of word A with the reference 5 ns late, steps to word B at 0.5 µs and stops at 2.5 µs, with its lock windows from 1.5 to 2.0 and 2.0 to 2.5 µs. It keeps the 50 ps cap. The cycles runs are out of the split mode and run in the cycles mode alone, since the two of them do not fit beside the settling run inside the time limit.

At tt, with the machine shared at a load of about 4, the prelude cost 1,032 s of CPU (bands 280, fit 114, ring 85, divider 120, start 433) and about 17 minutes of wall time, and the 2.5 µs settling run 680 s of CPU and about 12 minutes. The settling run of these figures ran outside signoff on the prelude's fit and divider delay, because the bench's own settling run still had the cold start (doc/failures/loop-settle-cold-start.md). The bench as it now stands has not yet run whole.

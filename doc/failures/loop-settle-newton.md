# Loop: the settling run took over 35 minutes at tt and ss, 10 at ff

The loop bench's settling run (charge path on transistors, phase model for the ring, divider and dacgate) took 591 s of CPU at ff but ran past 35 minutes at tt and ss, so the bench hit its 45-minute limit there and lock, lock_typical and model_agreement had no value at those corners.

## Cause

The same deck cut to 3 ns and 20 ns, with `rusage all` after the transient, showed the cost: at tt about 35 Newton iterations a time point from the first step on (31,019 iterations over 891 time points in 20 ns, 46 s of CPU), against about 3 at ff (1,269 over 463, 7 s). The step size was much the same; the circuit was quiet in those nanoseconds (no reference edge, no divider edge). ngspice floors the transient iteration limit at 100, so an itl4 below that changed nothing.

Runs of the 3 ns deck, one change each:

| Change | Iterations in 3 ns |
|---|---|
| none (pump code 6, DAC on) | 4,719 |
| pump code 2, 4, 8 or 16 | 285 |
| pump code 1 | operating point still stepping gmin after a minute |
| DAC off | 724 (10 ns) |
| phase model and logic replaced by fixed sources | 262 |
| code or target bridges into resistors, fixed sources in their place | 285 / 281 |
| method=gear | 22,736 (10 ns) |
| abstol=1e-10, vntol=1e-5 or bypass=0 | 4,148 / 4,671 / 4,719 |
| reltol=1e-4 | 363 |
| rshunt=1e12 | 285 |

The slow cases hang on small changes anywhere in the deck, as a marginal convergence test does. With the shunt, the nodes whose operating point moved by more than 0.1 mV were the inner nodes gn0 to gn6 of the DAC's steering NANDs, each between two off NMOS while the gate and the code are low, and the inner nodes of the pump's off switch pair; nothing else moved.

## Fix

The settling deck sets `rshunt=1e12`: 1 pA a volt at every node, against microamperes in the pump and DAC and 0.7 A into the phase node. At 300 ns the deck took 30 s at tt, 26 s at ss and 39 s at ff (was 495 s at tt), and the 4 µs run 517 s at tt, 476 s at ss and 596 s at ff on a quiet machine (runs of the loop bench's composed deck outside sign-off).

The pump bench at tt with the same shunt gave the same figures to 0.1% (one settling time read 0.475 against 0.505 ns) in the same CPU time, so the pump bench keeps its options.

# Loop: the transistor cycles runs did not start in lock

The cycles runs hold the ring, its buffers and clock load, the divider, the dacgate, the phase detector and the sampler's comparator and latch at a state taken from the divider run, with every net inside their kit cells. An operating point with the supply at its value and vctrl and vc1 preset sets the rest: bias, pump and DAC references, dump nodes, filter and the sampler's preamplifier. Before the first divider edge, about 4.3 ns after t = 0, vctrl, vc1, dacref and the DAC's trim reference stay within 10 µV.

## Causes

The first start, cold under uic with the supply ramping from 0, let preset nodes ride up with the supply. The second start, from the divider run's state, had four faults:

- The state file left out every node whose name holds #, and with them every net inside a kit cell (a_27_47# and the like). The flip-flops were guided by their outputs alone, and the operating point put them in arbitrary or metastable states. At t = 0 the detector's DN was on and stayed on until the first reference edge 20 ns later, the code register read 127 and the sampler's latch sat at 0.79 V. DN alone for 20 ns takes about 12 mV off the filter, so the measured cycles were the loop's recovery from that step, which gave the rising charge of the wrong sign.
- Under uic the devices' body nodes start away from their bulk, and no .ic reaches them. In the divider run the kick that follows threw the bias off its point: nb fell from 0.78 to 0.57 V within 60 ns and the ring ran at 570 MHz, so the divider's state came from a ring 18% slow.
- The ring's state came from the end of the ring run and the divider's from 60 ns later in the divider run, so the clock and the divider's flip-flops did not belong together.
- d_cosim holds its outputs low from the operating point until its delay has passed, so the divider saw modulus 0 and the dacgate code 0 for the first 0.7 ns.

## Fix

The divider run holds nb on 1 µF at its value from the ring run, adds the detector and the sampler with the reference taken from the divider through two kit buffers, and stops 10 clock periods after a divider edge at 45 ns or later. By then the code and the word are loaded and the detector has reset. The node voltages of the step before the stop give the state, and the run goes on to the next divider edge. That gives the time from the state to the first divider edge, the reference buffer's delay and the ring's frequency. vctrl is corrected by that frequency with the slope between the ring fit's two tuning points on either side of the lock voltage, since the gain at 0.8 V overstates it above 0.84 V by 15% at ss. The reference is placed at the detector (34/32) VCO periods after the first edge, less the buffer's delay and half of the source's 100 ps rise. The loop deck holds the high bits of the reset word for the first ns. The bench's 30 ns start run is not used by the cycles runs.

With about 900 nodes held, ngspice needs minutes of gmin stepping for the operating point. The operating point is therefore found once, in the cycles deck stopped after its first step, and both runs take it as .nodeset, from which theirs converges without gmin stepping.

## Result

The runs below come from `LOOP_MODE=cycles signoff sim signoff/ladfrac.toml loop --corner CORNER -j 1`, on the schematic, with `--out build/signoff-cycles` at tt and `build/signoff-cycles-ss` and `build/signoff-cycles-ff` at the other corners. The band and pump code are the bench's own: band 14 and code 6 at tt, band 15 and code 9 at ss, band 11 and code 4 at ff. Before the first divider edge vctrl moved by at most 10 µV. Icp is the pump's current measured before that edge, 1.003 of its code at tt, 0.809 at ss and 1.254 at ff. The figures of each run are given in the table below.

| Figure | tt early | tt late | ss early | ss late | ff early | ff late |
|---|---|---|---|---|---|---|
| first divider edge against prediction, ps | 5.0 | 5.0 | 7.9 | 7.9 | −1.7 | −1.7 |
| lead excess in cycle 0, ps | 506 | −494 | 500 | −500 | 513 | −488 |
| lead excess in cycle 4, ps | 139 | −301 | 321 | −383 | 40 | −344 |
| correction a cycle, mV | −0.176 | 0.123 | −0.230 | 0.200 | −0.134 | 0.098 |
| correction in cycle 0, share of Icp·0.5 ns/(C1 + C2) | −1.08 | 0.86 | −1.04 | 0.92 | −1.11 | 0.82 |
| correction over five cycles, share of Icp times the lead excess | 1.18 | 0.77 | 1.05 | 0.93 | 1.26 | 0.71 |
| mean correction over five cycles, share of Icp·0.5 ns/(C1 + C2) | −0.86 | 0.60 | −0.93 | 0.81 | −0.78 | 0.57 |
| lock offset, ps | −66 | −90 | −22 | −32 | −81 | −119 |
| DAC charge a unit, share of Icp·Tvco/32 | 1.008 | 1.003 | 1.046 | 1.046 | 0.985 | 0.972 |
| supply power, mW | 4.60 | 4.63 | 4.19 | 4.21 | 5.45 | 5.48 |
| CPU, s | 236 | 225 | 247 | 245 | 422 | 421 |

Every divider period matched its modulus, and in every cycle the DAC's charge a unit lay within 3% of the run's mean. The operating point took 404 s of CPU once at tt, 535 s at ss and 521 s at ff, and of each run's CPU about 100 s goes to reading the deck. The CPU times grow with the machine's load, which was about 10 during the ff runs.

The lock offset is the lead excess at which a cycle's charge would be zero. At mid trim the charges balance with the lead 22 to 119 ps shorter than (34/32 − e) VCO periods. Part of it is the DAC's charge a unit at mid trim. The rest, 1 to 2 fC a cycle of DN charge beyond Icp times the lead, has not been traced to the pump or the detector yet. It is a fixed phase offset in lock. It leaves the check with the least margin for the divider late at ff, where the correction over five cycles came to 0.71 of Icp times the lead excess.

At ss the MIM capacitors sit at their high corner, so the filter's own charge taken with the nominal C1 and C2 falls 11 to 15% short of the charge that the pump and the DAC put in.

# Loop: the transistor cycles runs did not start in lock

The cycles runs hold the ring, its buffers and clock load, the divider, the dacgate, the phase detector and the sampler's comparator and latch at a state taken from the divider run, with every net inside their kit cells. An operating point with the supply at its value and vctrl and vc1 preset sets the rest: bias, pump and DAC references, dump nodes, filter and the sampler's preamplifier. Before the first divider edge, about 4.7 ns after t = 0, vctrl, vc1, dacref and the DAC's trim reference stay within 10 µV.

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

The runs below come from `LOOP_MODE=cycles signoff sim signoff/ladfrac.toml loop --corner tt -j 1 --out build/signoff-cycles` on the schematic at tt (band 14, pump code 6). Before the first divider edge vctrl moved by 3.4 µV and vc1 by 0.03 µV, and the pump's current measured there was 18.8 µA, 1.003 of its code. The figures of the two runs are given in the table below.

| Figure | Divider early | Divider late |
|---|---|---|
| first divider edge against prediction | 5.0 ps | 5.0 ps |
| lead excess, cycles 0 to 4 | 506, 501, 364, 297, 139 ps | −494, −425, −412, −312, −301 ps |
| correction in cycle 0, share of Icp·0.5 ns/(C1 + C2) | −1.08 | 0.86 |
| correction over five cycles, share of Icp times the lead excess | 1.18 | 0.77 |
| mean correction over five cycles, share of Icp·0.5 ns/(C1 + C2) | −0.86 | 0.60 |
| lock offset | −66 ps | −90 ps |
| DAC charge a unit, share of Icp·Tvco/32 | 1.008 | 1.003 |
| supply power | 4.60 mW | 4.63 mW |
| CPU | 260 s | 254 s |

Every divider period matched its modulus. The operating point took 376 s of CPU once, and of each run's CPU about 100 s goes to reading the deck. The lock offset says that at mid trim the charges balance with the lead about 80 ps shorter than (34/32 − e) VCO periods, about 1.5 fC a cycle more DN than the DAC cancels. It is a fixed phase offset in lock and leaves the check with less margin for the divider late.

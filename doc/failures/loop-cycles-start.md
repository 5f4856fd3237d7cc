# Loop: the transistor cycles runs did not start in lock

The cycles runs hold the ring, its buffers and clock load, the divider, the dacgate, the phase detector and the sampler's comparator and latch at a state taken from the divider run, with every net inside their kit cells. An operating point with the supply at its value and vctrl and vc1 preset sets the rest: bias, pump and DAC references, dump nodes, filter and the sampler's preamplifier. Before the first divider edge, about 7.9 ns after t = 0, vctrl, vc1, dacref and the DAC's trim reference stay within 10 µV.

## Causes

The first start, cold under uic with the supply ramping from 0, let preset nodes ride up with the supply. The second start, from the divider run's state, had four faults:

- The state file left out every node whose name holds #, and with them every net inside a kit cell (a_27_47# and the like). The flip-flops were guided by their outputs alone, and the operating point put them in arbitrary or metastable states. At t = 0 the detector's DN was on and stayed on until the first reference edge 20 ns later, the code register read 127 and the sampler's latch sat at 0.79 V. DN alone for 20 ns takes about 12 mV off the filter, so the measured cycles were the loop's recovery from that step, which gave the rising charge of the wrong sign.
- Under uic the devices' body nodes start away from their bulk, and no .ic reaches them. In the divider run the kick that follows threw the bias off its point: nb fell from 0.78 to 0.57 V within 60 ns and the ring ran at 570 MHz, so the divider's state came from a ring 18% slow.
- The ring's state came from the end of the ring run and the divider's from 60 ns later in the divider run, so the clock and the divider's flip-flops did not belong together.
- d_cosim holds its outputs low from the operating point until its delay has passed, so the divider saw modulus 0 and the dacgate code 0 for the first 0.7 ns.

## Fix

The divider run holds nb on 1 µF at its value from the ring run, adds the detector and the sampler with the reference taken from the divider through two kit buffers, and stops 7.5 clock periods after a divider edge at 45 ns or later. By then the code and the word are loaded and the detector has reset. The node voltages of the step before the stop give the state, and the run goes on to the next divider edge. That gives the time from the state to the first divider edge, the reference buffer's delay and the ring's frequency. vctrl is corrected by that frequency, and the reference is placed at the detector (34/32) VCO periods after the first edge, less the buffer's delay and half of the source's 100 ps rise. loop.sp holds the high bits of the reset word for the first ns. The start run of loop.sh is not used by the cycles runs.

## Result

The results at tt (band 14, pump code 6, schematic) from `LOOP_MODE=cycles signoff sim signoff/ladfrac.toml loop --corner tt -j 1 --out build/signoff-cycles` are in the table below.

| Figure | Divider early | Divider late |
|---|---|---|
| first divider edge against prediction | 0.3 ps | 0.3 ps |
| lead excess, cycles 0 to 4 | 511, 515, 383, 321, 166 ps | −490, −414, −394, −289, −271 ps |
| correction in cycle 0, share of Icp·0.5 ns/(C1 + C2) | −0.99 | 0.85 |
| correction over five cycles, share of Icp times the lead excess | 1.14 | 0.76 |
| DAC charge a unit, share of Icp·Tvco/32 | 1.011 | 1.004 |
| supply power | 4.60 mW | 4.63 mW |
| CPU | 788 s | 802 s |

Every divider period matched its modulus. Of each run's CPU about 100 s goes to reading the deck and about 200 s to the operating point with its held nodes.

# Loop: the transistor cycles run did not start in lock

The first ten-cycle run on transistors started cold under uic, with the supply ramping up from 0 and vctrl and vc1 preset to the lock voltage of the ring fit. A node preset by .ic against ground rode up with the supply through its capacitance to vdd, so dacref reached 2.4 V and pb 2.0 V. pc and the DAC's tb were not preset at all, the UP and DAC currents stayed at zero for about 400 ns, and the charge shared between the DAC's and the pump's dump nodes pulled about 1.8 µA out of vctrl. The ring's own bias settled over about 200 ns, so the divider lagged instead of leading. The run showed the divider's counts and the sign of a correction, but not lock.

The cycles runs now start with the supply at its value from t = 0 and every node at its operating point for the preset vctrl. ngspice 45 finds no operating point of the ring, and from its operating point the divider sits with every flip-flop low and never starts. The ring run (ring, buffers and bias on transistors at the lock voltage, 240 ns from a cold start) therefore writes the node voltages of its last step to an ASCII raw file. The divider run starts every one of those nodes there under uic, adds the divider at modulus 13 and the dacgate at code 34 from 0, and runs 80 ns with the supply at its value. It gives the divider's delay, the ring's frequency error in the whole-loop step cap, and the state of the ring, its buffers, the divider and the dacgate at 80 ns. The runner turns that state into .ic lines, and without uic ngspice solves the operating point of the rest with those nodes held: bias, pump and DAC references, dump nodes, filter and sampler. A .nodeset keeps the phase detector reset. This was chosen over a transient preset run of the whole loop, whose final state would carry every node, because that run costs about 4 s of CPU a nanosecond and the ring's bias alone takes 200 ns to settle.

The cycles runs correct vctrl by the ring's frequency error and place the reference (34/32) VCO periods after the first divider edge after the logic's reset, predicted from the divider run, plus or minus 0.5 ns.

## Result of the start from the divider run's state

The first cycles run from that start (divider 0.5 ns early, five cycles, tt, 728 s of CPU) counted every divider period right over the four cycles measured, and the DAC gave 0.987 of Icp.Tvco/32 a unit of code. The loop was still not in lock. The divider's lead moved by 0.95 ns rms about a mean of 1.68 ns against the 2.0 ns that the offset puts, and the filter's charge rose by 1.90 mV a cycle, 6.3 times the expected correction and of the wrong sign. The cycles runs are therefore out of the split bench, and the cycles mode keeps them.

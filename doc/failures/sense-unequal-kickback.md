# sense: kickback onto C2 hidden by equal bench sources

The StrongARM drew 3.26 fC from each input at every decision. On the loop filter that charge is 0.93 mV on C2 at inp and 0.06 mV on C1 at inn, so it shifts the threshold by nearly a millivolt, and part of it is still on C2 at the next decision because the resistor shares it out with a 31 ns time constant. The bench fed both inputs from equal resistor and capacitor sources, so the two kicks cancelled there and the shift never showed. With the trim found at 0.85 V and the 1.44 mV trim step, the offset was 3.3 mV at 0.45 V common mode.

A static preamplifier now sits between the filter and the StrongARM, so no clocked channel charge reaches either input. The StrongARM kicks only the preamplifier outputs, which recover within a few nanoseconds. The bench instantiates the filter with its preset open, applies a differential as a current across the resistor, and trims as the start-up sequencer does.

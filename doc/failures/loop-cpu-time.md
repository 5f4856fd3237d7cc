# Loop: the transistor runs took hours instead of minutes

The plan estimated 24 minutes of CPU for the 4 us loop on transistors. The whole loop as built has about 1,700 kit devices, over half of them in the kit flip-flops of the divider and dacgate, and it steps at 25 ps or less with about four Newton iterations a step. The run with the KLU solver reached 2.03 us in 133 minutes of CPU at tt (make loop-full, stopped there, with other runs sharing the machine). ngspice's default sparse solver had been slower again, and its operating point never converged with the ring in the deck, so the decks now start cold with uic and a 10 ns supply ramp.

The loop bench applies the split run of the plan instead. A first settling run kept the ring, buffers, divider and dacgate on transistors except the ring and divider, and still ran at the whole loop's rate, since the buffers and dacgate switch at the VCO rate and set the time step. The settling run now keeps on transistors only the charge path (phase detector, pump, DAC, filter, bias and sampler), which switches at the reference rate, and makes every block clocked by the VCO behavioural, fitted at the corner. The ten reference cycles that show counts, correction and power run on transistors throughout.

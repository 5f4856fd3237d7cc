# logic bench: the lock window has no margin for the largest divider lead

In lock at 686 MHz (N 13, F 47186) the divider's output was low at 22 of 4096 reference edges, and at 12 of 4096 at 604.8 MHz (N 12, F 4096), with no disturbance (model, logic bench, fractional lock case). The lead is (34/32 − e) VCO periods, which passes two periods for e below −0.94, while the model's divider output is high for exactly two periods because its rise and fall delays are equal (376 ps). The planned window was 2.1 periods plus 1 ns.

Lock held over every 4096-cycle run, because four misses within 16 cycles did not occur. Three forced misses on top of a natural one do start a search, so the slip case runs at N 10, F 21845, where the lead stays inside the window. A divider output held high a little longer than two periods (a slower fall than rise of about 1 ns, as planned) would restore the margin.

# Model: settling times read the jitter of single cycles

The first settling runs took the frequency of each reference cycle alone and found a 10% step from 350 to 385 MHz still outside 0.1% after 18.9 µs. The loop had settled. The residual modulator noise after cancellation leaves a few picoseconds at the output, which moves the mean frequency of one 20 ns cycle by about 0.05% rms and up to 0.16% at 385 MHz (stand-in logic, trim at mid code), so the 0.1% limit was crossed at random long after the step. The settling time now takes the frequency over 16 reference cycles, dated at the middle of the window, and the same step settles in 1.58 µs.

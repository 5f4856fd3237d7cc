# Model: divider noise read 3 dB above S(f)

The first comparison of the uncancelled divider noise with S(f) = (2π)²/(12·fref)·[2 sin(πf/fref)]² was 3.0 to 3.5 dB high at every frequency. A direct computation of the modulator's running error alone gave the same excess, and its variance was 2/12 cycles², as a MASH 1-1 should give. S(f) integrates to that variance over −fref/2 to fref/2, so it is a two-sided density, while the Welch estimate was one-sided. The comparison now halves the one-sided estimate, and the error is 0.6 dB at the word of 686 MHz.

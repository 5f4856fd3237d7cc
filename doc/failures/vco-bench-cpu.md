# vco: bench CPU time grew threefold with the thermometer bank

The 120 bank switches and the 21 kit cells of the decoder take the ring from about 90 to about 270 transistors. The first bench for the new ring, which still ran five points of five periods for every band at about 60 steps a cycle after two periods of start-up, took 17.5 minutes of CPU at tt. One of its 700 MHz runs also ended before the eleventh rising edge that its measure needed, so the run was void.

The bench now runs four points a band (0.45, 0.825, 0.875 and 1.25 V) and takes the centre at 0.85 V as the mean of the middle two. Each run measures the third and fourth periods after en rises, which are within 0.05% of the settled period, at 40 steps a cycle. Band 0 is sized for every corner by one extra run, and each band above takes its run lengths from the band below, one nominal step faster. The 700 MHz runs are sized with 10% of margin on the period. A corner now takes 6 to 12 minutes of CPU through signoff sim with the machine loaded by about 11 runs on 8 cores, and 4.5 to 5.7 minutes as a standalone deck.

# vco: bench CPU time grew fourfold with the thermometer bank

The 240 bank switches double the ring's device count, and the first bench for the new ring, which still ran five points of five periods at 70 steps a cycle for every band after 3 ns of start-up, took 17.5 minutes of CPU at tt. One of its 700 MHz runs also ended before the eleventh rising edge that its measure needed, so the run was void.

The bench now runs four points a band (0.45, 0.825, 0.875 and 1.25 V) and takes the centre at 0.85 V as the mean of the middle two. Each run measures the third and fourth periods after en rises, which are within 0.05% of the settled period, at 40 steps a cycle. Band 0 is sized for every corner and each band above takes its run lengths from the band below, one nominal step faster. The 700 MHz runs are sized with 10% of margin on the period.

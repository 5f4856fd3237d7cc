# vco: bench CPU time grew threefold with the thermometer bank

The 120 bank switches and the 21 kit cells of the decoder take the ring from about 90 to about 270 transistors. The first bench for the new ring, which still ran five points of five periods for every band at about 60 steps a cycle after two periods of start-up, took 17.5 minutes of CPU at tt. One of its 700 MHz runs also ended before the eleventh rising edge that its measure needed, so the run was void.

The bench now runs four points a band (0.45, 0.825, 0.875 and 1.25 V) and takes the centre at 0.85 V as the mean of the middle two. Each run measures the third and fourth periods after en rises, which are within 0.05% of the settled period, at 40 steps a cycle. Band 0 is sized for every corner by one extra run, and each band above takes its run lengths from the band below, one nominal step faster. The 700 MHz runs are sized with 10% of margin on the period. A corner now takes 6 to 12 minutes of CPU through signoff sim with the machine loaded by about 11 runs on 8 cores, and 4.5 to 5.7 minutes as a standalone deck.

The deck now solves with KLU and starts each operating point with gmin stepping, since the direct Newton attempt on the stopped ring failed at every point. A corner took 242 s of CPU at tt against 303 s (`signoff sim signoff/ladfrac.toml vco --corner tt` beside the old deck by hand, load about 4) and 553 s at ff against 732 s (both decks by hand side by side, load 1 to 4). Run one after the other at a load of 7 to 8 they took 546 and 562 s at ff, so those two figures say little. Every figure the bench prints is unchanged to its printed digits at tt and ff. About 70% of the CPU is device evaluation at 6 to 7 Newton iterations a time point. Scratch runs of band 0 at 0.825 V with the ff models and a 1.8 V supply found no cheaper setting that keeps the frequency. Device bypass moved it by 0.11%, a cap of 25 steps a cycle instead of 40 moved it by 0.4%, and looser abstol, vntol or reltol left the iterations a point as they were.

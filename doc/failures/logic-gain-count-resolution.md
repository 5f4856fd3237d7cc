# Logic: gain measurement too coarse at high moduli

The first sequencer counted each band's gain at the word's integer modulus over 256 reference cycles. At N = 13 the slowest band gives about 100 edges at each preset level and only about 8 edges between them, so one edge of count error moved the pump code by up to 25%, beyond the ±20% that the pump table may spend. This showed when the testbench's tolerance for each ICP code was worked out from one count of error either way.

The gain is now counted at modulus 7, whatever the word, over 512 reference cycles. The slowest band then gives about 380 edges a level and 30 between the levels, and the code of every band of the test ring lies within the tolerance of one count.

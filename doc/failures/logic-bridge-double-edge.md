# Logic: one clk edge clocked the modulator twice under d_cosim

The first run of tests/logic/cosim_check.sp read the words of edges 2, 4, 6 and so on from the Icarus reference at edges 1, 2, 3. The adc_bridge had separate thresholds (0.8 V and 1.0 V) and reports a level between them as unknown. Icarus sees one rising clk edge as 0, x, 1, and both steps are posedges, so every edge advanced the accumulators twice. The first behavioural loop divided by half its modulus for the same reason.

Every bridge into the logic now has one threshold at half the supply, so no x reaches the logic. Since then all 200 decoded words match the reference.

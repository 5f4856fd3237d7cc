# Loop: Icarus co-simulation lost step with ngspice

The first closed loops ran the logic in Icarus through d_cosim. Whenever ngspice rejected a time step that had carried a digital event, the Icarus shim, whose own time cannot go back, printed "time reversal" and applied later inputs up to that step late. In the behavioural loop, whose divider also ran in Icarus at the VCO rate, this happened 73 times in 4 us and then ended in "XSPICE time is behind vtime" and a time step too small at 2.1 us.

The loop decks now load the logic as a Verilator model built with ngspice's vlnggen, without timing. It holds no time of its own, evaluates on each input change, and its clock-to-output delay is the model's delay parameter. Verilator's flip-flops start at zero and see no falling reset edge at time zero, so the decks pulse rst_n high, low and high again to reset the modulator before its first clock.

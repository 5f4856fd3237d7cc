# dacgate bench: a start-up cycle was counted as a wrong load

The dacgate bench flagged 2 of 16 code loads at tt and ss after the divider began to take its word on the fourth clk edge. The second pass, which runs after alterparam and reset, was suspected, but it is not the cause. reset after alterparam reloads the whole circuit, and the 350 MHz pass run alone from power-up gave the same 4701 time points and the same waveforms, bit for bit, as the pass after reset (schematic, tt, ngspice on the bench's deck by hand). Each pass held exactly one of the two wrong loads.

Both were at the gate of the third divider edge. The divider runs on its power-up word until it takes its own, and at tt its first two cycles were 4 and 2 periods long (div at 5.93, 11.64 and 14.51 ns at 700 MHz). The code for an edge is loaded on the fourth clk edge after the previous one, so after a 2-period cycle the gate opens on the old code (code 1 against next 2 at 14.73 ns). The bench skipped the first two gate pulses, which was enough for the divider before its word register moved to the fourth edge, and checked the third. The divider's start-up depends on the corner: at ss the first cycle was 8 periods long at 700 MHz, and 2 periods at 350 MHz.

The bench now finds every div edge and starts its checks at the first edge that ends a cycle of six periods or more, from which every edge is checked. Each pass runs long enough for 8 such edges, and a pass with fewer counts the missing ones as wrong loads. The check was also tightened: a code bit that changes while the gate is high now counts as a wrong load. With this, no load was wrong at tt, ss or ff (16 checked at each corner). Neither dacgate nor the divider was changed.

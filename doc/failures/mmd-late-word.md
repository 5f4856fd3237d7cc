# mmd: the modulus word was taken too soon after the divider edge

The divider loaded its word on the second clk edge after its output edge, 2T − 0.38 ns after div at tt. The logic changes p about 600 ps after div plus its output buffer and needs about 2 ns in all, so the load was early above about 830 MHz, while the fastest band reaches about 1.19 GHz at ff.

Loading the word on the fourth edge was not enough by itself. A cycle-level model of the four-cell chain showed that every change from a modulus of 8 or more to 6 or 7 then counted wrong, because the second cell decided its swallow on the third edge of the cycle, before the new length decode arrived. Each cell now swallows at the end of its output period instead of the start, which moves every read of the word to the fifth edge or later. The same model then counted all ordered pairs of 6 to 16 and random sequences correctly with the word taken on the third or fourth edge, and failed on the fifth.

The first transistor run of that chain, at tt and 1 GHz, still counted 12 instead of 6 after a 12. In that case the new word reaches the first cell's copy of the end-of-cycle flag through the length decode, six gates of the second cell and a multiplexer, all within the single clk period between the fourth and fifth edges, which is too long. The word is now held in latches that open in the low half of the fourth period and close on the fourth edge, and the flag path of the cell is three gates, so that path has one and a half periods. The length decode first sat beside the word in latches of its own and now follows them (mmd-power-up-lock.md). The first cell does nothing on the fourth edge that depends on the word, so an early word does no harm. With both changes the mmd bench counts every cycle right at tt, ss and ff.

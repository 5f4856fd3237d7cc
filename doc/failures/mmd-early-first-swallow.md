# mmd: the first cell decided its swallow before the new modulus arrived

In the first form of the cell, modout rose at the start of the cell's modulus window and the extra input period was swallowed after it. For the first cell this placed the swallow one VCO period after the div edge, long before the logic presents the next p (up to 2 ns after that edge). The cycle-level model of the chain confirmed that p0 then applied to the wrong cycle.

The cell now swallows first and raises modout in the last input period of its window, so the div edge is the last event of the division cycle. Every swallow decision of a cycle then falls three or more VCO periods after the div edge that starts it, and the modulus register can load on the second clk edge.

The word is now taken on the fourth clk edge, and each cell swallows at the end of its output period instead (mmd-late-word.md).

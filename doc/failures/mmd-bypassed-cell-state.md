# mmd: a switched-out cell came back in its terminal state

A cell that is switched out of the chain is still clocked by the cell before it, so it keeps counting and stops wherever the modulus change leaves it. A cycle-level model of the four-cell chain was run over random sequences of moduli 6 to 16 with the switched-out cells left free, and nearly every sequence miscounted. The typical case is an 8 after a 7, where the third cell is switched in while it already holds its end-of-count flag, so the cycle ends after 4 VCO periods instead of 8.

Each cell now has an active-low reset that holds it in its start-of-count state (fout high, swallow and the copied modout low) while it is switched out. The reset is decoded from the modulus register, which loads on the second clk edge after the div edge, when no cell beyond the second is being clocked. The same model then counted every sequence correctly, and the mmd testbench checks the switched-out cells at every div edge (bypass_leaks) as well as every period of the pair walks.

The reset is now decoded from the word before it is latched with it on the fourth clk edge after the div edge (mmd-late-word.md), and the bench checks all three state flops of each switched-out cell.

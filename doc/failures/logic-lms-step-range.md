# Logic: LMS_STEP above 9 froze the trim

Each LMS update is the signed error e, held in units of 2^-17 of a VCO period, shifted right by 8 plus LMS_STEP and rounded. Since |e| stays below one period, a shift of 18 or more rounds every update to zero. LMS_STEP took any value from 0 to 15, so a write of 10 to 15 stopped the trim where it stood, with no flag and no pslverr, while STATUS showed lock and no fail.

## Fix

LMS_STEP takes 0 to 9. A write of 10 to 15 answers with pslverr and leaves the step as it was, as a rejected word does. At step 9 an update is ±1 for |e| of at least half a period. The logic bench writes 10 to 15 before enable and 10 in lock, and runs step 9 at 686 MHz with the DAC unit at x1.10, where the mean trim reaches 25.22 against the model's equilibrium of 25.57 after 2^16 cycles. With the previous logic the write of 10 in lock was taken and the trim stayed at 32.

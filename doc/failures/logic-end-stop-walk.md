# Logic: false end-stop fail with the equilibrium just past the last code

The LMS's position runs up to four codes beyond either end of the trim while the DAC stays at the end code, and the end stop sets fail after 1024 consecutive updates that leave it more than a code beyond. Beyond the end the mean of sign(s)·e no longer changes as the position moves, so nothing pushed the position back. Where that mean at code 63 lay inside the hold band but near its edge, the offset's noise crossed the margin now and then, each crossing moved the position one further out and left the offset about a code below the margin, and the position walked out until fail was set. After a fail the band's code is frozen until disable or a TRIM write, although the gain lay within the range.

The logic bench's end-stop case at 686 MHz, now run over 2^19 cycles, showed it with the previous logic (sign(s)·e measured with the LMS off).

| DAC unit | LMS_STEP | sign(s)·e at 63 | Previous logic | Repaired logic |
|---|---|---|---|---|
| x0.838 | 6 | +0.0140 | no fail | no fail |
| x0.837 | 6 | +0.0179 | fail 88,975 cycles after lock | no fail |
| x0.838 | 5 | +0.0145 | fail 59,314 cycles after lock | no fail |

A scratch harness that read the position from the Verilated logic ran the same word over 2^16 + 2^19 cycles after lock. With the previous logic x0.837 also failed at step 7 (319,232 cycles after lock), and every gain from x0.810 to x0.837 at step 6 failed.

## Fix

Each position beyond the end moves the level to which the offset leaks by the hold margin back towards the range, as a code of a steep band moves 2^9 times the mean of sign(s)·e. The position beyond the end then behaves as a code would, and holds or returns as the offset asks. It passes the end by more than a code only where the mean at the end code exceeds twice the hold band (0.039), and the end stop's count of 1024 updates is unchanged. In the scratch runs at 686 MHz and step 6 fail now comes at x0.830 and below (15,952 cycles after lock at x0.830, 6,416 at x0.810) and not at x0.832 to x0.837, where the position rests on 64 with the DAC at 63 and the offset's standard deviation is about one code. At 385 MHz, where the mean changes by only 0.004 a code, fail comes at x0.84 and below and not at x0.86 with both versions.

The trim-range cases still fail and hold the stop. The logic bench's trim-range case gives fail 1,247 cycles after the code came to 63 at x0.60, against 1,241 before, and 3,101 cycles after it came to 0 at x1.46, against 2,388 before and a bound of 4,096, since the positions beyond the end now cross more slowly. A gain beyond the last code by less than the mean's change over about two codes of a steep band is left on the end code without fail. Such a gain error costs little spur, as a held code of a few codes off showed in "LMS: trim steps raise the spur of near-integer words at ff".

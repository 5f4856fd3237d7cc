# LMS: trim hunting raised the fractional spur at ff

With the lock window in place the model bench ran its fraction sweep at every corner. At ff the worst spur was −27.4 dBc at N = 13, F = 65472 (48.4 kHz), against the specification's −32 dBc, while tt gave −42.7 dBc and ss −36.8 dBc (model on each corner's parameter file). Near an integer word the cancelled error is a slow sawtooth, so a DAC gain error of 1% leaves a tone near −30 dBc. At ff the optimum gain lies between trim codes 39 and 40, and with LMS_STEP at 4 the accumulator's steps carried the trim over three codes (37 to 40) within one transform. Restoring C1 to 30 units did not change it (−27.4 dBc), nor did setting the sense offset to zero (−25.2 dBc).

## Fix

LMS_STEP resets to 6, which makes each update a quarter of its former size. On the same ff parameter file the worst spur is −35.2 dBc (step 5 gave −32.3 dBc, step 8 −36.3 dBc), and at tt and ss −42.0 and −39.7 dBc, with the settling times unchanged (model runs outside the bench). Convergence is four times slower, so the logic bench's LMS case now runs 2^16 reference cycles after lock, instead of 2^14, before it judges the trim.

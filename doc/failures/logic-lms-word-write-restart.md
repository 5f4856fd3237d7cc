# Logic: every word written in lock restarted the trim's offset

A word committed within the band clears lock for about 170 reference cycles, and the LMS stops until lock returns. The divider domain took the LMS's position again from the band's TRIM whenever the LMS was stopped and set its offset to the centre, so each word threw away the offset built up since the last one. With the code held the offset rises towards 2^9 times the mean of sign(s)·e with a time constant of 2^(8 + LMS_STEP) updates (2^14 at the reset step). From the centre it needs 1.1 time constants to pass the margin where that mean lies 50% beyond the hold band, and 2.4 where it lies 10% beyond. A trim written with words more often than that never follows a drift of the DAC gain, and frequency scaling writes words often.

The logic bench's drift case (DAC unit x0.88 ramped by +5% at 686 MHz) with the word hopping between F = 47186 and 56178 at N = 13 in the same band gave these trims, against 56 to 49 with no hops (scratch builds of the bench with the hop interval and LMS_STEP as variables).

| Hops | LMS_STEP | Previous logic | Repaired logic |
|---|---|---|---|
| every 40 µs | 6 | 56, never left | 56 to 49, sign(s)·e −0.0062 at 49 |
| every 100 µs | 6 | 56 to 52, sign(s)·e −0.0631 at 52 | 56 to 49, −0.0056 at 49 |
| every 400 µs | 9 | 55, never left | 55 to 49, −0.0057 at 49, still moving after the ramp |

## Fix

The divider domain keeps the LMS's position and offset while lock is cleared. It takes the position again from the band's TRIM, with the offset at the centre, only while the sequencer is outside run (disable, gain measurement and search), when the band changes, and when a toggle in the setting word shows a write to the TRIM of the band in use (see "Logic: a TRIM write in lock did not restart the trim"). The logic bench's case "lms drift with hops" runs the drift with a hop every 40 µs, 82 hops in all, and requires the trim to move in steps of one code downwards to where sign(s)·e averaged over the two words lies within the hold band, with no search and no fail. The previous logic missed it with the trim held at 56.

The model bench's fraction sweep commits its words one after another, so the offset now carries over from word to word within a band. Its worst spur is −43.65, −43.84 and −42.76 dBc at tt, ss and ff (`signoff sim signoff/ladfrac.toml model --corner tt`, `ss` and `ff`, schematic), against −43.63, −43.94 and −41.05 dBc with the previous logic. The trim holds one code over every transform at tt and ff, and takes one step within two of the 146 transforms at ss.

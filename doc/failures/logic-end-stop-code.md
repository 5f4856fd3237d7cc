# Logic: end stop judged by the trim code

The LMS set fail once the trim code had sat at 0 or 63 for 1024 consecutive updates. The trim's accumulator dithers about the boundary between the last code whose updates push it up and the first that pushes it down, and that boundary can lie next to an end code. With the DAC unit at x0.843 at 686 MHz the model's sign(s)·e is +0.0101 at trim 62 and −0.0073 at 63, so the trim can settle there. In this case of the logic bench the previous logic flagged fail and froze the code at 63, although the gain was within reach. With the repaired logic the code rests on 63 for 74% of 2^17 cycles, in runs of up to 17,630 cycles, and no fail follows.

## Attempts

1. An up and down count of the updates that the accumulator's clamp cut, less those that moved it back from the rail. The DAC unit at x1.46 puts the cancelling gain about two codes below trim 0, where the updates that moved the accumulator back from the rail kept the count down. No fail came within 400 µs of lock, so the trim-range case failed.
2. An accumulator that runs four codes beyond either end of the trim while the code stays at the end, with fail after 1024 consecutive updates beyond the end, and then beyond it by more than a code. The case that was to show a trim settled on its last code used the DAC unit at x0.838, and fail was set in both versions. The model's sign(s)·e there is still +0.0089 at trim 63, so the gain lies beyond the last code, fail was the right answer and the case was wrong. It was moved to x0.843, where the boundary lies between trims 62 and 63.

## Fix

The accumulator runs up to four codes beyond either end of the trim, and the code is its clamp. Fail is set after 1024 consecutive updates that leave the accumulator more than one code beyond the trim's range, and an update back within restarts the count. The margin of one code keeps the dither about a boundary at the end code out of the count. Over spans of 2^13 cycles the trim stayed within about a code of its mean at 385 and 686 MHz, but the word at 525 MHz, whose pattern of e alternates every 2^13 cycles, moved its mean by about 2.5 codes between alternate spans (54 to 61 overall at x0.88, in a scratch run of the LMS case that printed the trim's mean and range every 2^13 cycles). The margin is therefore a judgement rather than a measured bound, and such a word with its boundary at an end code could still set fail. In the logic bench the x0.843 case keeps no fail over 2^17 cycles. The trim-range cases fail at x0.60 1,215 cycles after the code came to 63, where the code before took 109 cycles to cross, and at x1.46 1,989 cycles after the code came to 0.

With the hold band of the LMS (see "LMS: trim steps raise the spur of near-integer words at ff") the trim stops at the first code whose mean of sign(s)·e lies within the band, so at x0.843 it rests on 62 and never reaches 63. The case now uses x0.838, where sign(s)·e is +0.0317 at trim 62 and +0.0135 at 63 (logic bench), so the gain lies beyond the last code by less than the band. The trim comes to 63 and holds it over 2^17 cycles with no fail.

# Logic: one band's fail stopped the trim in every band

The fail flag was a single bit, and the LMS ran only while it was clear. A DAC beyond the trim's reach in one band therefore stopped the trim in every other band until the synthesiser was disabled, and STATUS.fail did not say which band had failed.

## Fix

The divider domain reports the end stop with the band that its setting word carries, and the reference side keeps one flag a band. A band's flag holds that band's code alone, and the LMS runs in the others. STATUS.fail shows the flag of the band in use, and the new read-only FAIL register (0x06) shows every band's. Disable clears every flag, and a write to a band's TRIM clears its flag, so that its trim runs again from the value written.

A TRIM write clears the flag and writes the seed in the same cycle, while the seed held for a running LMS is taken in the cycle before it starts, so the LMS would start from the old value. The LMS therefore starts one cycle after it is allowed, and the divider domain takes the seed from the setting word in the edge that starts it. In the logic bench band 11 fails with the DAC unit at x0.60, band 3 then trims from 32 to 42 with no fail, band 11 holds 63 on return, and after TRIM[11] is written with 32 the trim runs from 32 to 38. The previous logic missed five of these checks.

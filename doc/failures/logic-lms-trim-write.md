# Logic: a TRIM write in lock did not restart the trim

A write to the TRIM of the band in use changed the table, and so the DAC's code at once, but the LMS in the divider domain kept its own position, since it took a seed only while stopped. The code returned to the table at the LMS's next step, so the written value was lost. With the DAC unit at x1.10 at 686 MHz, where the trim held 26, a write of 32 showed 32 for 1586 cycles and then 25. At 385 MHz the trim held 32 and a write of 29 showed 29 while the hidden position stayed 32, so that after a step of the DAC unit by −6% the code went from 29 straight to 33 (logic bench, case "lms trim write", previous logic).

## Fix

A write to the TRIM of the band in use flips a toggle in the setting word, and the divider domain takes the position from the value written, with the offset at the centre and the end stop's count cleared. Each code that returns to the table now carries its band, and the returns of a band just written are dropped until the divider domain acknowledges the setting in use. A code snapped before that domain took the write crosses no later than the acknowledge, so none can overwrite the value written. In the same case the trim now shows 32 from the write, takes its first step 2176 cycles later, when the offset has passed the margin again, and returns to 26 in six steps of one code. At 385 MHz it holds 29 and moves from 29 to 35 in six steps of one code after the DAC step.

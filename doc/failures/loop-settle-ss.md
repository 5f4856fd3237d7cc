# Loop: in-band settling missed 2 µs at ss

The model bench at ss gave settle_in_band_us = 2.10 (700 to 630 MHz in band 15) against the specification's 2 µs, while tt gave 1.64 µs with the same loop bandwidth (2.45 to 2.62 MHz at ss, 2.50 to 2.68 MHz at tt). The pump code from the logic's gain rule holds the bandwidth, but not the zero. At ss the filter's R (11.15 kΩ) and C1 (59.2 pF) both sit at their high corner, so R·C1 is 34% above tt and the zero moves from 323 to 241 kHz. The last 1% of a 10% step is the zero's slow tail, which scales with R·C1.

A larger gain constant in the logic does not help: GAIN_K_Q8 of 330 and 360 gave 1.98 and 2.00 µs at ss, with 1 to 3 degrees less phase margin and a worse fractional spur (model runs on the ss parameter file, outside the bench).

## Fix

C1 went from 30 to 24 MIM units (52.7 to 42.2 pF, C1/C2 from 15 to 12). On the model bench's ss and tt parameter files with C1 scaled by 0.8, the in-band settling is 1.76 µs at ss and 1.36 µs at tt, the phase margin 52.3 to 53.7 degrees and the worst fractional spur −36.8 dBc at ss and −42.7 dBc at tt (model runs outside the bench). The sign-off figures with the new filter are in the README.

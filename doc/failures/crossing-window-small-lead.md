# Logic: lock window opens after the smallest lock lead

In lock the divider edge leads the reference edge by about code/32 of a VCO period, scaled by the DAC gain, so the lead falls to a fraction of a nanosecond when the modulator asks for the smallest DAC codes. The lock window (win from dacgate) only rises win_rise_delay_s after the divider edge, 0.22 ns at tt and 0.33 ns at ss, 1.71 V and -40 C. A reference edge that comes before the window has risen counts as a miss, although the loop is in lock.

At tt such misses are isolated. At N = 13, the model shows settled leads from 0.067 ns and 105 misses in 16299 settled cycles (F = 47186), so four misses in 16 cycles never come together. At ss and -40 C, the model bench with the corrected ring deck measured every other figure but lost lock in the fractional-spur sweep at N = 13, F = 49152, in band 15. The sweep had raised the DAC trim of that band to 47 and 48. DAC codes 5 and 6 then came with leads of 0.29 to 0.30 ns, five misses fell within 16 cycles, and the loss of lock started a new search, so frac_spur_dbc has no value at this crossing. The spur up to that word was at most -37.7 dBc (model, `signoff sim signoff/ladfrac.toml model --corner ss --at temp=-40`).

The same parameter file with the window opened earlier holds lock through the whole sweep. The table gives these model runs, made outside the bench.

| win_rise_delay_s | frac_spur_dbc | settle_in_band_us | settle_band_cross_us |
|---|---|---|---|
| 0.333 ns (measured) | lock lost at F = 49152 | 1.64 | 9.46 |
| 0.22 ns | -38.10 | 1.62 | 9.46 |
| 0 | -38.34 | 1.64 | 9.46 |

This is a design fault of margin in the lock detector. The window must open no later than the divider edge for every lead that the loop holds in lock, and the rule of four misses in 16 cycles hides the fault only while small codes are rare.

## Proposed fix

The window should be sampled later than the reference edge by more than its opening delay at the slowest corner, for example at the reference edge delayed by about 0.5 ns through kit delay cells in front of the logic's window flop. The accepted lead then runs from about -0.2 ns to 3 VCO periods plus the window's fall delay less 0.5 ns. At 700 MHz and tt that is 4.3 ns, against a largest settled lead of about 3.0 ns at N = 13 in the model. The model must then sample win at the same delayed time.

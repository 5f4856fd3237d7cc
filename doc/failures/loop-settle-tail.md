# Loop: the settling run's frequency error decays slowly after the step

The 2.5 µs settling run at tt (phase model, charge path on transistors, 50 ps cap) gives 309 ppm in the lock window from 1.5 to 2.0 µs and 69 ppm from 2.0 to 2.5 µs, against a limit of 100 ppm. The mean frequency over 100 ns overshoots to +3,700 ppm 0.2 µs after the step at 0.5 µs, falls within 0.1% of word B 0.8 µs after the step, and then decays slowly, at about 300 ppm from 1.5 to 1.9 µs and below 150 ppm only after 1.9 µs. The phase at the PFD moves by 453 ps rms over the last microsecond, about a mean lead of 1.43 ns (0.94 of the 34/32 VCO periods at which the DAC's mean code cancels the DN charge).

The first 0.5 µs at word A do not finish acquiring the preset phase error either. The frequency is still 1,800 ppm above word A at 0.4 µs.

## Cause

Not found yet. A slow tail after a fast first response points to a pole and zero close together in the loop, such as the DAC's charge or the sense path adding a slow term to the filter, and not to the 2.2 MHz loop bandwidth itself.

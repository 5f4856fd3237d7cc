# Model: fractional spur taken before the trim converged, with tones left unjudged

The model bench took each word's fractional spur 2^13 reference cycles after lock, while the sign-LMS needs about 2^16 cycles to converge, and at ff the trim moved during some transforms. Its tone search skipped every tone within 8 bins of the carrier in a 2^14-cycle transform (24.4 kHz) and returned −1000 dBc when it had skipped them all, so `ladmodel PARAMS spur 13 1` printed −1000.00 dBc, a figure with nothing measured, and so did N = 7, F = 0 and N = 13, F = 65535. The sweep's nearest words put the first tone at 48.4 and 49.2 kHz, so no tone from 10 kHz, the jitter band's lower end, up to 48 kHz was judged. A tone within a few bins of half the reference was also read together with its own image. At F = 32768 the first tone lies 381 Hz below 25 MHz, and the tt reading was −49.69 dBc at N = 13 and −47.57 dBc at N = 7, against −55.61 and −49.73 dBc with the image resolved (model bench at tt before the fix, and ladmodel figures on the same parameter file after it). Such a reading depends on the tone's phase and can as well read low.

## Fix

Each word is committed, locked and run for 2^16 cycles with the LMS running before its transform, and its line prints the trim at lock and the lowest and highest code over the transform. The tones are kα for k = 1 to 16, folded, where α includes the LSB dither of 2^−17. A tone from 10 kHz up is judged when its Blackman-Harris main lobe lies 8 bins from the carrier and 8 bins from its image. The transform is the shortest power of two from 2^14 to 2^19 cycles that resolves every judged tone, which is 2^16 at a first tone of 10.3 kHz and 2^19 at F = 32768. Tones below 10 kHz are counted in the line and not judged. A word whose first tone lies below 10 kHz is refused with that reason and fails the run. Because of the dither no word lacks tones, and F = 0 has its first tone at fref/2^17 (0.38 kHz), so it is refused as well.

The sweep adds F = 13, 19, 26 and 39 and their mirrors 65535 − F at N = 7 and 13, whose first tones lie at 10.3, 14.9, 20.2 and 30.1 kHz, so it holds 73 words at each N. At ff the new words are the worst of the sweep (see "LMS: trim steps raise the spur of near-integer words at ff").

The 2^16 cycles of convergence for each of the 146 words raised the model run's CPU about threefold. The sweep therefore runs in four processes, two at each N, beside the other figures, which holds the run's wall time near its former length. The table gives the model run alone on the tt parameter file, before and after, run back to back with the machine loaded by other runs (load 6 to 7 on 8 cores).

| Model run on the tt parameter file | CPU | Wall |
|---|---|---|
| Before, one process | 85.8 s | 87.9 s |
| After, four sweep processes | 281.5 s | 109.1 s |

The model bench's own figure cpu_model_s went from 84.3, 89.7 and 63.8 s to 251.7, 284.6 and 260.0 s at tt, ss and ff, and its characterisation took 650 to 1420 s of CPU a corner in the same runs.

# Logic bench: LMS case expected the first-order bias

The LMS case judged where the trim settles against the cancelling gain raised by 0.56·Tvco/τ, the first-order bias of the sign-LMS as the resistor weights the DN and DAC charges by their age. After the preset levels moved, the case at 385 MHz with the DAC unit at x1.10 read trim 30 against an expected 27.6 and missed its check that the trim had moved at least half way from 32. The bench printed a bias of 4.81% there.

## Cause

The logic is right and the expectation was not. The bench now measures the model's own equilibrium with the LMS off, holding the trim code by code through its TRIM register and averaging sign(s)·e over 2^17 cycles, the period over which a word near a simple fraction repeats its pattern of e. The LMS integrates that average, so it settles where it changes sign. The mean trim of the LMS over 2^15 cycles lies within 0.35 of a code of that point in all six cases. The equilibrium lies above the cancelling gain by the amounts in the table below, which shows that the first-order figure holds at 525 and 686 MHz and falls short at 385 MHz. Near the equilibrium at 385 MHz the average changes by only about 0.004 a code, against 0.02 to 0.03 at 686 MHz, and this weak slope lets the terms beyond first order move the equilibrium by about two codes.

| Word | DAC unit | Model's equilibrium | Mean trim | Bias in the model | 0.56·Tvco/τ |
|---|---|---|---|---|---|
| 385.0 MHz | x0.88 | 60.90 | 61.13 | 6.30% | 4.81% |
| 385.0 MHz | x1.10 | 29.24 | 29.36 | 6.28% | 4.81% |
| 525.0 MHz | x0.88 | 57.14 | 57.49 | 3.80% | 3.53% |
| 525.0 MHz | x1.10 | 26.57 | 26.69 | 3.82% | 3.53% |
| 686.0 MHz | x0.88 | 55.77 | 56.04 | 2.89% | 2.70% |
| 686.0 MHz | x1.10 | 25.57 | 25.66 | 2.91% | 2.70% |

## Fix

The case keeps its words and DAC gains. It now requires the mean trim within a code of the measured equilibrium and the trim at least half way from 32 to it, and keeps its bound on the gain error of 1.5 times 0.56·Tvco/τ, one code and the sense's dead zone. The logic bench run with the fault that reverses the LMS sign misses these checks in all six cases, since no change of sign lies within four codes of the trim's end stop.

With the hold band of the LMS (see "LMS: trim steps raise the spur of near-integer words at ff") the trim rests where the mean of sign(s)·e lies within ±0.0195, which can be several codes from the equilibrium where the mean changes slowly. The case now requires that mean at the held trim within the band, a move from 32 exactly when the mean at 32 lies beyond it, the equilibrium's own gain error within the bound above, and one code held over the 2^12 + 2^15 cycles after convergence. At 385 MHz with x1.10 the trim stays at 32, 2.5 codes above the equilibrium, where the mean is −0.0104.

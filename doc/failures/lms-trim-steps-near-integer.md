# LMS: trim steps raise the spur of near-integer words at ff

The extended fraction sweep judges first tones from 10 kHz up. At ff its worst spur is −29.74 dBc at N = 13, F = 65522 (first tone 10.3 kHz), with the trim moving from 35 to 37 within the transform, and −32.23 dBc at F = 13 (36 to 38), against the specification's −32 dBc (model bench at ff). The words of the earlier sweep stay at −35.8 dBc and below. At ss one new word shows the same, N = 7, F = 65522 with −34.41 dBc at 82.4 kHz while the trim moves from 30 to 31, the only word of the sweep above −42.4 dBc there (model bench at ss). At tt the trim holds one code at these words, and they give −55 to −61 dBc.

With the DAC's trim held at any code from 33 to 41, the same word gives −53.04 to −52.21 dBc (`ladmodel PARAMS spur 13 65522 TRIM`, ff), and N = 13, F = 13 gives −52.22 to −51.86 dBc at 35 to 39. At ss, N = 7, F = 65522 gives −55.38 to −55.02 dBc with the trim held at 29 to 32. A static gain error of a few codes therefore costs little at these words, and the tone comes from the trim's steps. Near an integer the local pattern of the modulator's error changes at the first tone's rate. The sign-LMS update follows that pattern, so its code steps are correlated with the error and modulate the cancelled charge at the tone's own rate. A held code costs little mid-range as well, where N = 7, F = 4096 gives −41.21 to −40.78 dBc with the trim held at 34 to 42.

The half and quarter words (F = 32768, 16384 and 49152), whose tones below 10 kHz are not judged, show the trim wandering over 8 to 10 codes within their transforms of 2^18 and 2^19 cycles at every corner, while their judged tones stay at −45.8 dBc and below.

## Attempts

A scratch build of the model that writes LMS_STEP before enable ran single words at ff from a cold start. The table gives the spur in dBc and the trim's range over the transform.

| Word | LMS_STEP 6 (reset value) | 7 | 8 | 9 |
|---|---|---|---|---|
| N = 13, F = 65522 | −29.06 (35 to 37) | −33.41 (36 to 37) | −34.86 (36 to 37) | −29.10 (35 to 37) |
| N = 13, F = 13 | −30.80 (36 to 38) | −36.34 (36 to 37) | −35.22 (36 to 37) | −31.95 (35 to 38) |
| N = 13, F = 65516 | | −33.51 (36 to 37) | −35.26 (36 to 37) | |
| N = 7, F = 65522 | | −34.72 (38 to 39) | −36.80 (36 to 38) | |

Smaller updates lower the tone by 4 to 6 dB but leave the trim stepping between two codes, and they slow convergence beyond the 2^16 cycles that the sweep allows (at step 9, with updates an eighth of the reset value's, the trim still moved over three codes).

## Cause

A step of the trim changes the gain of the DAC's whole charge, its pedestal of 34 units included, so the loop's static lead moves with it. With the trim written code by code and the LMS off, one code moved the model's mean divider lead from 1518.9 to 1533.9 ps at N = 13, F = 65522 (scratch run on the ff parameter file), 0.0105 of a VCO period or 0.066 rad of output phase. A trim that steps between two codes at the first tone's rate is a square wave of that phase, whose fundamental alone lies near −34 dBc. Because the pedestal sets the step, a step taken at a quiet moment of e moves the lead just as far. A single step within a transform costs little, since it is one edge of that wave and not a tone, and the three words of the ff sweep below with one step in their transforms read within 1.7 dB of their neighbouring words.

An accumulator with hysteresis alone does not hold a code. With the code held, the accumulator integrates the mean of sign(s)·e at that code, which is not zero unless the equilibrium falls on the code, so it always reaches the margin and the code steps on, only more slowly.

## Fix

The accumulator is split into the code that drives the DAC and an offset from that code's centre. The offset leaks back to the centre by 2^−shift of itself each update, the scale of the update itself, and the code moves by one only when the offset passes ten codes. With the code held the offset settles at 2^9 times the mean of sign(s)·e there, averaged over about 2^shift updates (2^14 at the reset step, three periods of a 10 kHz tone), so the code holds wherever that mean lies within ±0.0195 and moves towards the equilibrium otherwise, at (|c| − 0.0195)/32 of a code an update at the reset step. The margin lies above half the steepest change of the mean from one code to the next (0.026 a code at 686 MHz in the logic bench, 0.010 to 0.014 near the equilibrium at ff), with room for the ripple of the average, which stayed within ±0.003 of the mean in scratch runs. Where the mean changes slowly the band is wider, about four codes either side at 385 MHz (0.004 a code). The trim still follows a drift of the DAC gain, as a ramp of 5% moved it by five and seven codes in one direction (logic bench), and the end stop still sets fail. The logic bench's LMS cases now judge the held code against the hold band, and with the former logic the held trim's case saw 605 to 1407 code changes in 2^17 cycles and the drift's case 2234 and 2928 changes over its ramp and settling.

The table gives single words at ff from a cold start (`ladmodel PARAMS spur N F` on the ff parameter file, scratch builds of the logic).

| Logic | N = 13, F = 65522 | N = 13, F = 13 |
|---|---|---|
| Former LMS, step 6 | −31.78 dBc (33 to 35) | −33.21 dBc (34 to 36) |
| Hysteresis of one code on the accumulator, no leak | −33.07 dBc (34 to 35) | −54.18 dBc (35) |
| Hold band with the leak | −54.74 dBc (34) | −54.24 dBc (34) |

The model bench at each corner gives the sweep's worst spur with the hold band below, with the trim's range over every transform. The former logic's figures come from the model bench at ff before the change, and at tt and ss from `ladmodel PARAMS figures` with a scratch build of the former logic on the parameter files of the new bench runs.

| Corner | Former LMS | Hold band | Trims over the transforms |
|---|---|---|---|
| tt | −38.49 dBc (N = 13, F = 64, 33 to 34) | −43.63 dBc (N = 7, F = 3780) | 32 in every word |
| ss | −35.05 dBc (N = 7, F = 26, 30 to 31) | −43.94 dBc (N = 7, F = 2048) | 32, and 31 to 32 in one word (F = 32768) |
| ff | −33.29 dBc (N = 13, F = 65496, 31 to 32) | −41.05 dBc (N = 7, F = 3072) | 32 to 36, one step within three transforms |

The worst words are now mid-range fractions whose tones lie at 1.5 to 3 MHz, not near-integer words. At tt and ss the trim's mean of sign(s)·e at its reset code lies within the band in every band in use, so the trim stays at 32.

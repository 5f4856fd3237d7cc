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

Smaller updates lower the tone by 4 to 6 dB but leave the trim stepping between two codes, and they slow convergence beyond the 2^16 cycles that the sweep allows (at step 9, with updates an eighth of the reset value's, the trim still moved over three codes). No change was made to the logic here. The trim must hold one code in lock once it has converged, for example with a hysteresis of about one code on the accumulator before the code changes, since a held code within a few codes of the optimum leaves −52 dBc. The row stays pending at ff.

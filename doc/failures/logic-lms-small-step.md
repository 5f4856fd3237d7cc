# Logic: LMS_STEP below 5 broke the trim's hold

LMS_STEP took 0 to 9, but the hold margin of ten codes is fixed while the ripple of the offset grows as the step shrinks. The offset averages 2^9·sign(s)·e over about 2^(8 + LMS_STEP) updates, so each step down widens its ripple by about √2, and near an integer word the slow pattern of e adds to it. Below step 5 the ripple reaches the margin and the code steps at the rate of the word's first tone again, which is the fault that the hold band was made to remove (see "LMS: trim steps raise the spur of near-integer words at ff").

The table gives single words from a cold start with LMS_STEP written before enable (scratch harness of `measure_spur` on the logic as it was, `ff` from the model bench's parameter file at ff and `nominal` the logic bench's file).

| Parameters, word | LMS_STEP | Spur | Trim over the transform, code changes |
|---|---|---|---|
| ff, N = 13, F = 65522 | 0 | −23.57 dBc | 30 to 41, 237 |
| ff, N = 13, F = 65522 | 3 to 6 | −54.67 to −54.75 dBc | one code, none |
| nominal, N = 13, F = 65522 | 3 | −28.15 dBc | 35 to 39, 74 |
| nominal, N = 13, F = 65522 | 4 | −63.66 dBc | 37 to 38, 1 |

The logic bench's hold case, run by the same harness at LMS_STEP 3 to 6 on the tt, ss, ff and nominal parameter files over 2^18 cycles after 2^16 of convergence, showed 2 to 352 code changes at step 3 on the nominal file and a change from 26 to 25 and back at step 4 (DAC unit x1.10, N = 13, F = 65522). Steps 5 and 6 held one code in every run, apart from one step of convergence from 32 to 31 at ss.

## Fix

LMS_STEP takes 5 to 9, and a write of 0 to 4 answers with pslverr and leaves the step unchanged, as a write of 10 to 15 does. A wider margin at the small steps was not taken, since it would widen the hold band in sign(s)·e as well, and so the gain error that the trim leaves. The logic bench writes 0 to 4 and 10 to 15 and checks each answer, and runs its hold case at step 5 as well as at the reset step, where the trim holds one code over 2^17 cycles in all six runs. With the previous logic the writes of 0 to 4 were taken.

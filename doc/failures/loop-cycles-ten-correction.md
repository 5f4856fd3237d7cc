# Loop: over ten cycles the static offset takes the correction outside 30%

The cycles runs judged four reference cycles, and the plan asks for ten, each judged. Both runs now last until the divider edge that closes the tenth cycle, and the counts, the DAC's charge a unit and the power are taken over those ten cycles. The row loop_correction keeps its wording: the first cycle's correction within 30% of Icp·0.5 ns/(C1 + C2) with the sign that opposes the offset put in, and the charge over all cycles within 30% of Icp times the summed lead excess.

## Run

The table gives every cycle of the two runs at tt (`signoff sim signoff/ladfrac.toml loop --corner tt`, schematic, whole loop on transistors, pump code 6 with 18.8 µA measured). The ratio is the cycle's charge against −Icp times its lead excess.

| Cycle | Early: excess (ps) | Charge (fC) | Ratio | Late: excess (ps) | Charge (fC) | Ratio |
|---|---|---|---|---|---|---|
| 1 | 513.7 | −10.24 | 1.06 | −487.0 | 7.94 | 0.87 |
| 2 | 508.2 | −10.73 | 1.12 | −419.4 | 6.30 | 0.80 |
| 3 | 373.5 | −8.36 | 1.19 | −408.5 | 5.68 | 0.74 |
| 4 | 305.3 | −6.82 | 1.19 | −309.0 | 4.19 | 0.72 |
| 5 | 147.6 | −3.92 | 1.41 | −298.2 | 4.17 | 0.74 |
| 6 | 91.5 | −2.83 | 1.64 | −198.5 | 2.24 | 0.60 |
| 7 | 4.3 | −1.42 | 17.5 | −150.1 | 1.34 | 0.48 |
| 8 | −22.9 | −0.86 | −1.99 | −66.4 | −0.17 | −0.13 |
| 9 | −129.1 | 1.24 | 0.51 | −82.2 | 0.27 | 0.18 |
| 10 | −130.9 | 1.30 | 0.53 | −15.6 | −0.83 | −2.80 |

Every cycle counted its modulus, and the DAC's charge a unit was 1.016 and 1.009 of Icp·Tvco/32. The first cycles give −1.088 and 0.844, within the row. Over all ten cycles the charge is 1.364 (early) and 0.680 (late) of Icp times the summed excess, outside 0.7 to 1.3, so correction_ok is 0. Over the first four cycles of the same runs it would be 1.13 and 0.79.

The table gives the three corners (runs as above at each corner). The static offset is the lead excess at which a cycle's charge would be zero, and the slope is the two runs' difference of charge against Icp times their difference of excess.

| Corner | First cycle, early and late | All ten cycles, early and late | Static offset | Slope | correction_ok |
|---|---|---|---|---|---|
| tt | −1.088, 0.844 | 1.364, 0.680 | −61, −78 ps | 0.958 | 0 |
| ss | −1.029, 0.911 | 1.098, 0.872 | −33, −40 ps | 0.988 | 1 |
| ff | −1.099, 0.808 | 1.593, 0.576 | −78, −106 ps | 0.929 | 0 |

At ss the loop is slower and the offset smaller, and the excess is still 128 and −98 ps in the tenth cycle.

## Cause

The loop answers the offset within the ten cycles. The early run's excess falls from 514 ps through zero at the seventh cycle to −131 ps, and the late run's from −487 to −16 ps. The charge follows the excess with a gain close to Icp, but about 1.3 fC of DN charge a cycle stays at zero excess, the static offset of lock, which the runs give as −61 and −78 ps (doc/failures/loop-correction-static-offset.md). Over four cycles the excess was large and the offset moved the ratio by 13 to 21%. Over ten, the summed excess is small against ten cycles of the offset, which then moves the ratio by about a third, with opposite signs in the two runs. The difference of the two runs, which the offset leaves out, gives 0.958 of Icp (correction_slope_ratio), so the correction's size holds and the offset is what the row now catches.

## Fix

None in the bench, since the row is not eased. The offset is a charge of the pump and DAC path at mid trim that no block bench accounts for, and its cure lies in those blocks. The row stands in signoff/pending with these figures.

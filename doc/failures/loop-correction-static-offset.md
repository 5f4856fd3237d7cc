# Loop: cycles-run correction missed at ff after the DAC's dummy switches

The cycles runs start in lock at word B at mid trim, with the reference 0.5 ns early or late, and the project row loop_correction asks that the correction over all cycles lie within 30% of Icp times the lead excess, the lead less the code's share of a VCO period. With the DAC's dummy out switches in place, the loop bench at ff gave 1.310 (divider early) and 0.664 (late) against 0.7 to 1.3, while the first cycle's correction stayed within 30% of Icp·0.5 ns/(C1 + C2), at −1.139 and 0.771 (schematic, clean-clone CI run of commit b39bd36). Before the dummies the late run gave 0.708.

## Cause

The lead excess is counted from zero, but the loop at mid trim holds a static offset, the excess at which a cycle's charge would be zero. At ff it was −82 and −118 ps in the two runs before the dummies and −96 and −138 ps with them. The offset enters the ratio with opposite signs in the two runs. The dummies take about 1% off the DAC's one-period charge at ff and 700 MHz, so its charge a unit at mid trim fell from 0.979 to 0.969 of Icp·Tvco/32 in the cycles runs, and the DN-side charge of 1.2 to 1.5 fC a cycle that no block bench accounts for makes the rest of the offset.

## Fix

The DAC's trim leg takes one more fixed stack, of five series units, which adds about 1.6% to the charge at mid trim at every corner. The table gives the loop bench runs at the corner, each on a scratch copy of the checkout with the DAC as named (`signoff sim signoff/ladfrac.toml loop --corner C -j 1`, schematic).

| DAC | Corner | Correction over all cycles, early and late | Static offset | DAC unit | correction_ok |
|---|---|---|---|---|---|
| dummies only | ff | 1.310, 0.664 | −96, −138 ps | 0.969 | 0 |
| dummies and a stack of five (kept) | ff | 1.228, 0.716 | −73, −114 ps | 0.983 | 1 |
| dummies and a stack of five (kept) | ss | 1.069, 0.903 | −31, −42 ps | 1.042 | 1 |
| dummies and a stack of four | ff | 1.207, 0.726 | −66, −110 ps | 0.987 | 1 |

The stack of four, 2% more, gains little at ff and would take the DAC unit at ss to about 1.047 against the 1.05 of row loop_dac_unit, so the stack of five is kept. The static offset at ff is still about −70 to −110 ps, and its DN-side part is not explained by any block bench.

# Loop: the cycles runs' correction falls within the five cycles

The cycles runs check that a divider 0.5 ns early or late draws a correction of opposite sign whose size is Icp·0.5 ns/(C1 + C2) a cycle. The first check took the mean over five cycles against that fixed charge. With the loop closed the lead does not hold at the offset put in. Each cycle's charge moves vctrl, most of it first on C2, and the ring pulls the divider edge back. At tt (Kvco/f 1.19 per volt, pump code 6, schematic, the run given in the note on the cycles runs' start) the lead excess, the lead less the code's share of a VCO period, fell from 506 ps in cycle 0 to 139 ps in cycle 4 with the divider early. The mean correction over the five cycles was 0.86 and 0.60 of the fixed charge for the divider early and late. A cycle model of the filter and the ring gives a lead excess of 500, 452, 382, 305 and 230 ps and a mean of 0.75. A fixed charge over five cycles therefore measures the loop's bandwidth as well as the correction. Near the planned loop gain it sits at the edge of the 30% band, where the circuit's own small offsets decide it.

The check now takes two parts, both on the charge that the pump and the DAC put on vctrl, integrated from their output currents, with Icp measured in the same run before the first divider edge. The pump's current follows its bias over the corners (40.5 µA at code 16 against 50 µA in the model bench's characterisation at ss, schematic), so a charge against the code's nominal current would judge the bias rather than the correction. The filter's own charge, C1·vc1 + C2·vctrl, came within 3% of the integrated charge at tt. In cycle 0 the lead excess is the offset put in, and the correction must lie within 30% of Icp·0.5 ns/(C1 + C2) with the sign of the offset. Over all five cycles the charge must lie within 30% of Icp times the sum of the measured lead excesses. The bench prints both, the five-cycle mean against the fixed charge (correction_ratio) and the lead excess of every cycle.

# bias: pump reference settles with the preset load

The pump reference vref is a tap of the same string that gives the two preset levels, so that the pump current and the preset step scale alike with the supply. While the preset charges its 57 pF through about 27 kOhm, the string's current is drawn down and vref lags. After a 1 µs supply ramp ncp reaches 90% of its current at 4.3 µs at tt and 5.5 µs at ss (bias bench), against 0.9 µs for nb. A change of vsel disturbs Icp in the same way for a few microseconds, while the preset holds vctrl and the pump plays no part. The sequencer's bias settling time must cover this. A second string would remove it at 17 µA more.

## Fix

The preset levels now come from a buffer on vpre (see the note on the preset's settling), and no preset current flows in the string. After a 1 µs supply ramp ncp reaches 90% of its current at 0.97 µs at tt, 1.01 µs at ss and 0.95 µs at ff, and 1.01 µs at ss and −40 °C and 0.96 µs at ff, 125 °C and 1.71 V (bias bench, schematic). During the preset steps vref moves by at most 0.023 mV and the unit current on ncp by at most 0.18%.

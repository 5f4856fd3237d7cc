# bias: bandgap held below the diodes' turn-on

The first bandgap of the preset levels had an amplifier with equal input devices. At ff, −40 °C and 1.89 V its operating point settled with ga, gb and ge all at 0.583 V and vgap at 0.348 V (schematic, operating point of a scratch deck of the bias alone). Neither diode conducted, so both branches were only the equal resistors R1, ga equalled gb at any current, and the amplifier's own offset set the current. The start-up sense on ga had already released at 0.58 V. At 80 °C and above the same design settled with the kick device half on, because the sense device, then a standard-threshold nfet, could not pull its node below the weak pull-up at ga near 0.5 V.

## Fix

The input device on the ga side is now 5 units wide against 4 on the gb side. With ga equal to gb this drives gg down, so the currents rise until the diodes conduct. The offset of about 10 mV only adds to the PTAT term, and R0 is sized for a flat level over temperature with it. The start-up sense is lvt, so it releases at every corner once ga reaches about 0.3 V. With the bias as committed (the sources and resistors of the note on the level's mismatch), vgap is 0.752 to 0.759 V over tt, ss and ff at both ends of −40 to 125 °C and 1.71 to 1.89 V, and it reaches 99% of its level within 0.96 to 1.19 µs of the start of a 1 µs supply ramp in each of those cases (operating points and ramps of the same scratch deck).

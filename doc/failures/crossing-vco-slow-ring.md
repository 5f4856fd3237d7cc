# Model bench: ring runs too short for the slow bands at ss and -40 C

The model bench measures every band of the ring at vctrl 0.55, 0.85 and 1.15 V as the mean of three periods of outp - outn after 3 ns. The run length follows the band's previous point, so the first point of each band ran for 30.9 ns, which suits a period of 6 ns. At ss, 1.71 V and -40 C the bands 0 to 3 run at about 96 to 121 MHz at 0.55 V, and band 0 reaches its fourth rising crossing only at 41.5 ns. The measurement of that crossing failed in bands 0 to 3, and the deck then printed the frequency left over from the point before, 0 Hz for band 0 and the 1.15 V point of the band below for bands 1 to 3 (251.6 MHz for band 1). model.sh stopped on the failed measurement, so no such point reached the model.

The ring does not stop there. A run of the composed deck for 200 ns at 0.1 ns steps shows every one of these bands oscillating with a full swing of 3.45 V differential. The first crossing comes 8 to 10 ns into the run.

## Fix

The deck counts the rising crossings of outp - outn after 3 ns before it measures. A run with fewer than four is repeated at twice the length, up to 400 ns, with its step set from the crossings already seen. A ring that still has fewer than four crossings at 400 ns gives no vco_point line. It gives a vco_stopped line with the band, vctrl, the number of crossings and the swing over the last 100 ns. No measurement in the deck can fail, so no value is carried over from another point. A run with the ring disabled gave `vco_stopped 0 0.55 rises 0 swing 0` after runs of 31, 62, 124, 247 and 400 ns.

The table gives the 0.55 V points at ss, 1.71 V and -40 C from the schematic. The old and new deck columns are from the model bench (`signoff sim signoff/ladfrac.toml model --corner ss --at temp=-40`), and the direct run is the composed deck with a 200 ns run.

| Band | Old deck (MHz) | New deck (MHz) | Direct run (MHz) |
|---|---|---|---|
| 0 | 0 (failed) | 95.52 | 95.87 |
| 1 | 251.6 (failed) | 103.25 | 103.62 |
| 2 | 271.5 (failed) | 111.74 | 112.04 |
| 3 | 292.6 (failed) | 120.90 | 121.25 |

The 0.85 V points of these bands moved by 0.4 to 0.5%, because their run now follows the measured 0.55 V point. Every other point is unchanged, and all 48 points at tt are identical to the previous deck's.

model.sh counts 48 vco_point lines, so a vco_stopped line now fails the bench with "ring points missing", and the model never sees the point. The message should name the stopped band and voltage. The model should also reject a point that is not above zero, because a quadratic fit through a point at 0 Hz can pass its present check that the frequency rises with vctrl.

## Bands in use at this crossing

With the new deck the logic's gain measurement and search use bands 11 to 15 for 350 to 700 MHz, with centres at the search level (0.712 V) of 357.9 to 515.3 MHz. All of them oscillate, and every word from 350 to 700 MHz needs 0.688 to 0.930 V in its band (quadratic fits to the ring points, model). Bands 0 to 10 are not chosen here. The ring's gain is steep at this crossing (Kvco/f of 1.86 to 1.93 per volt), so the gain measurement sets pump code 4, and the model gives 2.49 to 2.59 MHz of bandwidth with 53.0 to 53.4 degrees of phase margin.

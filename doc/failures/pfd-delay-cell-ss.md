# PFD: the reset delay cell has no valid model at ss

The PFD's reset path is a nand2_1 and one dlygate4sd3_1. The pfd bench gives a reset delay, from the later flip-flop output to the falling reset, of 456 ps at tt, 454 ps at ss and 325 ps at ff (schematic, `signoff sim signoff/ladfrac.toml pfd --corner tt -j 1 --out build/signoff-pfd-tt`, and the same at ss and ff). A delay at ss no longer than at tt is not what a gate delay does at 125 °C and 1.71 V.

## Cause

The cell's second and third stages are pfet_01v8_hvt of w=0.42 l=0.5. With ngspice's model parameter check on, the kit's ss corner stops on that bin (phighvt_model.45): Pclm = −0.145 and Dsub = −0.059, both of which must be positive. Sign-off runs leave the check off, so the ss figures of every bench that holds the PFD rest on this bin. An operating point of the whole top with the check on (loop deck, ss) stops at the PFD's delay cell. With the cell replaced as below it passes at ss, and the top passes at tt and ff as it stands, so no other device of the design uses an invalid bin.

## Attempts

Kit delay cells whose devices are all of l=0.15 have valid models at every corner. Two of them in series were run on the pfd bench in scratch copies of the checkout. The table gives the reset delay (schematic, pfd bench).

| Reset path | tt | ss | ff |
|---|---|---|---|
| dlygate4sd3_1 (as built) | 456 ps | 454 ps (invalid model) | 325 ps |
| dlymetal6s6s_1 and dlymetal6s6s_1 | 541 ps | 769 ps | 395 ps |
| dlymetal6s6s_1 and dlymetal6s4s_1 | 467 ps | 665 ps | 341 ps |
| dlymetal6s4s_1 and dlymetal6s4s_1 | 397 ps | 566 ps | 289 ps |
| dlymetal6s6s_1 and dlymetal6s2s_1 | 389 ps | 555 ps | 283 ps |

With valid models the delay spreads by a factor of 1.95 from ff to ss, so a gate delay meets the plan's 0.3 to 0.6 ns only if it lies within 0.41 to 0.43 ns at tt, with no margin left.

A delay set mostly by a resistor and a capacitor did no better. An inverter drove a res_high_po resistor (w=0.69 l=17) into a MIM capacitor of 3.9 by 3.9 µm, and a second inverter squared the ramp. The reset delay was 487 ps at tt, 706 ps at ss and 338 ps at ff, a spread of 2.09, because the resistor and the capacitor are both high at ss and both low at ff. With l=30 it was 651 ps at tt.

The gain at a 10 ps lead stayed at 101.7 to 105.3% in every case, so none of them has a dead zone.

## Next step

The design is unchanged. A delay whose current follows the corners against the gates, such as a current-starved stage fed from the ring's beta multiplier, is the next attempt. Any change moves the pump's pulse widths at every corner, so the pump, model and loop benches must run again with it.

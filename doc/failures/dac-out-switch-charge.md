# dac: out-switch edge charge follows out

The out switches of the DAC array (xp_o0 to xp_o6, pfet_01v8_lvt w=0.5 l=0.35) take channel charge from out as they close and return it as they open. The switch turns on at a gate level that follows out, so the charge grows steeply with out. At code 34 the model bench measured −0.54 and +1.90 fC at 0.55 V but −9.61 and +9.33 fC at 1.00 V at tt. The open edge sees vctrl after the pulse has moved it, so the DAC charge was no longer linear in the code. At ff the model then gave a worst fractional spur of −31.83 dBc and an uncancelled divider noise 1.055 dB from S(f), against the specification's −32 dBc and 1 dB (see the note on the DAC pulse shape).

## 1. Fix

Every two out switches now have a dummy pfet_01v8_lvt on out, with drain and source both on out and the gate on gd, the dump side of the steering pair. As the out switch closes the dummy opens and returns its channel charge to out, and the reverse happens at the other edge. The dummy's channel charge follows out as the out switch's does, so the two cancel at every level. The kit bins pfet_01v8_lvt from w=0.42 and l=0.35, so a dummy of half a switch cannot be drawn. One dummy serves every two units instead, at w=0.6 (the width is chosen in section 2), and the single unit of group 0 has a dummy of the narrowest width, 0.42 µm.

The dummies carry no current and add only a little junction and gate capacitance to out, small beside the filter's C2. The static currents, the trim gains, the INL and the supply current do not change.

## 2. Attempts

Each attempt was run with the dac bench at tt (`signoff sim signoff/ladfrac.toml dac --corner tt -j 1 --samples 0 --out build/signoff-dacswitch-N`) and the model bench at ff (`signoff sim signoff/ladfrac.toml model --corner ff -j 1 --out build/signoff-dacswitch-model-ff-N`), both on the schematic. The original design is the model bench run at ff in build/signoff-window-ff. The table lists the edge charges at code 34 that the model bench measured at ff.

| Design | Edge | 0.55 V | 0.70 V | 0.85 V | 1.00 V |
|---|---|---|---|---|---|
| Original | close | 0.04 fC | −1.26 fC | −5.57 fC | −10.30 fC |
| Original | open | 1.90 fC | 3.17 fC | 5.99 fC | 9.91 fC |
| 1. Dummy w=0.5, one per two units | close | −1.75 fC | −2.11 fC | −2.52 fC | −1.50 fC |
| 1. Dummy w=0.5, one per two units | open | 0.89 fC | 0.74 fC | 0.85 fC | 1.40 fC |
| 2. Dummy w=0.6, one per two units | close | −1.65 fC | −1.73 fC | −1.40 fC | 0.75 fC |
| 2. Dummy w=0.6, one per two units | open | 0.71 fC | 0.31 fC | −0.12 fC | −0.35 fC |

The first attempt removed most of the dependence on out. The open edge then still rose by about 2 fC from 0.55 to 1.00 V, because the switch opens when its rising gate passes the unit drain less a threshold, and the unit drain sits at out. The current's off delay grew from 312 to 338 ps with out. The second attempt widens the dummies to 0.6 µm, so their extra channel charge at high out offsets that later end of the pulse. The same 26 ps spread remains in the off delay, but the charge each pulse delivers now varies less with out.

The model bench gave the following rows at ff.

| Design | frac_spur | divider_noise_shape | Run |
|---|---|---|---|
| Original | −31.83 dBc | 1.055 dB | build/signoff-window-ff |
| 1. Dummy w=0.5 | −33.99 dBc | 0.943 dB | build/signoff-dacswitch-model-ff-1 |
| 2. Dummy w=0.6 | −34.89 dBc | 0.908 dB | build/signoff-dacswitch-model-ff-2 |

Both attempts meet both rows. The second is kept for its larger margin on the divider noise. The worst spur now lies at N = 13 next to the integer (F = 65440, band 9, 72.9 kHz).

Two other candidates were tried by hand on a cut-down copy of the model bench's charge deck (schematic, tt, not sign-off runs, in build/dacswitch-scratch). On top of the first attempt, twice the width in the NAND pull-ups, or in the gg driver, cut the spread of the off delay from 0.55 to 1.00 V from 37 ps to 33 and 28 ps, which is less than the dummies remove. Both moved the on delay by 60 to 70 ps, and the one-period charge depends on that timing. A smaller out switch saves at most 16% of its channel charge, because the kit's smallest lvt device is w=0.42 l=0.35 and the switch must stay lvt to conduct with out at 0.45 V. Neither was taken further.

## 3. Result

The kept design was run with the model bench at tt and ss as well (`--out build/signoff-dacswitch-model-tt-2` and `build/signoff-dacswitch-model-ss-2`, schematic). The table compares it with the original runs in build/signoff-window-tt, build/signoff-window-ss and build/signoff-window-ff. Bandwidth and phase margin did not move, and the settling times moved by at most 0.04 µs.

| Row | tt before | tt after | ss before | ss after | ff before | ff after | Limit |
|---|---|---|---|---|---|---|---|
| frac_spur | −41.27 dBc | −41.82 dBc | −36.25 dBc | −42.37 dBc | −31.83 dBc | −34.89 dBc | at most −32 |
| divider_noise_shape | 0.966 dB | 0.906 dB | 0.549 dB | 0.497 dB | 1.055 dB | 0.908 dB | at most 1 |

At the crossing of ff, 125 °C and 1.71 V (`signoff sim signoff/ladfrac.toml model --corner ff --at temp=125 --at vdd=1.71 -j 1 --out build/signoff-dacswitch-model-ff-hot-2`, schematic) the kept design gives −35.88 dBc and 0.844 dB. The last run there (build/signoff-divwin-ff-hot) was on an earlier commit, before the lock window was sampled late, and gave −32.91 dBc and 1.028 dB.

The dac bench was run on the kept design at tt, ss and ff without mismatch (`signoff sim signoff/ladfrac.toml dac --corner C -j 1 --samples 0`, into build/signoff-dacswitch-2, build/signoff-dacswitch-2-ss and build/signoff-dacswitch-2-ff). The original was run in the same way at tt (build/signoff-dacswitch-0), and at ss and ff from a copy of the checkout with the previous dac.spice (/tmp/dacswitch-base/build/signoff-dacswitch-base-ss and -ff). The table gives the figures that the DAC's requirements bear on (schematic).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| One-period charge at 700 MHz, of 34·Icp·Tvco/32 | 1.035 | 1.031 | 1.006 | 1.004 | 0.984 | 0.975 |
| One-period charge at 350 MHz, of 34·Icp·Tvco/32 | 1.031 | 1.032 | 1.010 | 1.008 | 1.006 | 1.003 |
| Unit current, of Icp/32 | 1.026 | 1.026 | 1.048 | 1.048 | 1.025 | 1.025 |
| Charge at trim 0, highest | 0.710 | 0.708 | 0.694 | 0.693 | 0.690 | 0.688 |
| Charge at trim 63, lowest | 1.340 | 1.340 | 1.309 | 1.306 | 1.277 | 1.266 |
| Supply current | 146.5 µA | 146.5 µA | 120.3 µA | 120.3 µA | 182.0 µA | 182.0 µA |

INL and DNL without mismatch stay below 10⁻⁹ LSB. The dummies take about 1% off the one-period charge at ff and 700 MHz, which narrows the margin of the trim's upper end from 0.027 to 0.016 above 1.25. With 30 fixed-seed mismatch samples at tt (`signoff sim signoff/ladfrac.toml dac --corner tt -j 2 --out build/signoff-dacswitch-2-mismatch`, schematic) the INL lies between 0.019 and 0.160 LSB, against 0.25 LSB (project row dac_inl_mismatch). The original gave 0.032 to 0.118 LSB in the same way (/tmp/dacswitch-base/build/signoff-dacswitch-base-mismatch). The dummies take mismatch draws of their own, so every device after them in the netlist draws other values in each sample. The kept design with the dummies' gates tied to vdd, so that they never switch, gave the same 30 figures as the kept design to the last digit (/tmp/dacswitch-inert/build/signoff-dacswitch-inert-mismatch), so the wider spread comes from the new draws and not from the dummies.

## 4. Open

The edge charges left are at most about 2 fC at each level, against 10 fC before, and the off delay still grows by 26 ps from 0.55 to 1.00 V at ff. Run by hand on the original ff parameter file (build/signoff-window-ff) with both switch charges set to zero, the model gives 0.88 dB, so most of what remains in the divider noise does not come from the DAC's switches. The charges left are a few times the charge deck's stated accuracy of about 0.4 fC.

## 5. Trim stack added after

The dummies took about 1% off the charge at ff, which put the cycles runs' correction over all cycles at ff outside 30% (loop bench). A fixed stack of five series units in the trim leg now adds about 1.6% at mid trim at every corner, for a one-period charge at tt of 1.048 (700 MHz) and 1.049 (350 MHz) and a trim charge of 0.725 to 1.357 (dac bench at tt on commit 1c6895d). The failure note on the cycles-run correction gives the loop figures.

# Model: the DAC pulse on transistors is later and has edges the model lacks

The DAC on and off runs of the loop bench were compared with the model over the same cycles, with this release's blocks at tt (stand-in logic, band 14, pump code 6, trim 32, the parameters of the loop bench's characterisation). With the DAC off the model's swing of vctrl at the longest lead was within 8% of the transistor charge path, and its TIE and rms phase error within 9%. With the DAC on the TIE and the rms phase error still agreed within 10%, but the swing at the longest lead was 23% low at word A (5.80 mV against 7.52 mV) and 22% low at word B (6.78 mV against 8.69 mV).

## Cause

In the model the DAC sourced its code for the gate itself, from 186 ps after the divider edge for one period less 99 ps, as the dacgate's gate is characterised. On transistors the DAC current follows the gate through its stretch and steering chain. The model bench now measures it at 0.35 ns after the gate rises and 0.42 to 0.46 ns after it falls. The out switches take charge from vctrl as they close and give it back as they open, and the amount grows steeply with the level of vctrl, because the switch turns on at a gate level that follows out. At code 34 it is −0.5 and +1.9 fC at 0.55 V but −5.2 and +5.5 fC at 0.85 V. In the longest-lead cycle at word A (vctrl at 0.73 V, code near 56) this gives the step of −1.2 mV and the bump of +1.2 to +1.8 mV seen on vctrl. DN also starts 0.55 ns after the divider edge, and UP 0.57 ns after the reference edge, where the model started both at the edge.

## Fix

The model bench measures the new figures at the corner and writes them to the parameter file. The PFD deck times the pump current at its held output against the divider and reference edges. The charge deck drives two 1.36 ns gates a reference period apart at code 34, mid trim and pump code 16, and measures the second at four levels of out. Each delay runs from the gate's mid level to where the current passes half its static value, and each edge's charge is what the current carries beyond that rectangle on its side of the pulse's middle.

The new parameters at tt are listed below (model bench, schematic, run of `LOOP_MODE=compare signoff sim signoff/ladfrac.toml loop --corner tt -j 1 --out build/signoff-dacpulse`).

| Parameter | 0.55 V | 0.70 V | 0.85 V | 1.00 V |
|---|---|---|---|---|
| `pump_up_delay_s` | | | 569 ps | |
| `pump_dn_delay_s` | | | 549 ps | |
| `dac_current_on_delay_s` | 345 ps | 351 ps | 353 ps | 353 ps |
| `dac_current_off_delay_s` | 421 ps | 431 ps | 444 ps | 458 ps |
| `dac_close_charge_code34_c` | −0.54 fC | −1.70 fC | −5.15 fC | −9.61 fC |
| `dac_open_charge_code34_c` | 1.90 fC | 2.68 fC | 5.51 fC | 9.33 fC |

Each pump current now follows its PFD output, on and off, by its delay, so the pulse widths and the charge balance are kept. The DAC current starts and ends a delay after the gate's edges, and each edge puts its charge on C2 at once, in proportion to the code. The delays and charges are taken at vctrl of the moment, linear between the levels and held beyond them. The pump's own edge charge, found on the way, is described in the note on the pump edge charge.

## Result

The figures below come from the run named above (transistor charge path with the phase model of the ring, and the model beside it). The model before the fix was run again on the same parameters and waveforms. The first table gives the swing of vctrl at the longest lead.

| Run | Transistors | Model before | Model after | Ratio before | Ratio after |
|---|---|---|---|---|---|
| DAC on, word A | 7.48 mV | 5.80 mV | 7.70 mV | 0.775 | 1.029 |
| DAC off, word A | 5.47 mV | 5.95 mV | 6.03 mV | 1.086 | 1.101 |
| DAC on, word B | 8.72 mV | 6.78 mV | 9.07 mV | 0.777 | 1.040 |
| DAC off, word B | 6.48 mV | 7.07 mV | 7.12 mV | 1.091 | 1.099 |

The second table gives the ring's TIE and the rms phase error at the PFD.

| Run | TIE, transistors | TIE, model before | TIE, model after | rms phase error, transistors | rms phase error, model after |
|---|---|---|---|---|---|
| DAC on, word A | 13.06 ps | 16.21 ps | 17.84 ps | 655.9 ps | 656.2 ps |
| DAC off, word A | 30.52 ps | 32.34 ps | 31.10 ps | 704.9 ps | 702.0 ps |
| DAC on, word B | 12.97 ps | 15.50 ps | 16.81 ps | 393.3 ps | 394.3 ps |
| DAC off, word B | 47.90 ps | 52.87 ps | 51.47 ps | 496.2 ps | 491.8 ps |

Every swing ratio now lies within 0.8 to 1.2, and the rms phase error within 1%. The TIE with the DAC off agrees within 2% at word A and 8% at word B. The TIE with the DAC on is 37% and 30% high, against 24% and 20% before the fix. The transistor TIE with the DAC on fell from 17.4 and 17.1 ps to 13.1 and 13.0 ps when the settling deck gained its 1 TOhm shunt and the characterisation's divider delay, so neither model is within 10% of it now. Over each half of the window the model's TIE is 9.8 and 3.4 ps at word A against 5.2 and 5.9 ps on transistors, so the difference lies in the model's larger start transient in the first 0.2 µs rather than in the cycle. The model's divider edges also fall 68 and 61 ps earlier than the transistors' with the DAC on, and 81 and 66 ps earlier with it off. Both point to a DN-side charge of 1.2 to 1.5 fC a cycle in the loop that no block bench of the model covers, and the sense's kickback on vctrl is the suspect.

The 50 MHz ripple of vctrl stays at 0.02 to 0.15 mV in the model against 0.63 to 0.90 mV on transistors.

## Model bench rows

The model bench was run at each corner with the fix (`signoff sim signoff/ladfrac.toml model --corner tt -j 1 --out build/signoff-dacpulse-model`, and the same with `--corner ss` and `--corner ff` into `build/signoff-dacpulse-model-ss` and `build/signoff-dacpulse-model-ff`). The figures before the fix come from the previous model run by hand on the same parameter files, and at tt also from the bench run into `build/signoff-dacpulse-model-before`. The table lists the rows that moved. Bandwidth, phase margin and in-band settling did not move.

| Row | tt before | tt after | ss before | ss after | ff before | ff after | Limit |
|---|---|---|---|---|---|---|---|
| frac_spur | −42.15 dBc | −41.32 dBc | −37.17 dBc | not measured | −35.52 dBc | −31.83 dBc | at most −32 |
| divider_noise_shape | 0.635 dB | 0.966 dB | 0.415 dB | 0.549 dB | 0.584 dB | 1.055 dB | at most 1 |
| settle_band_cross | 7.66 µs | 7.64 µs | 8.60 µs | 8.58 µs | 7.84 µs | 7.80 µs | at most 10 |

Every row is still met at tt. At ff the fractional spur and the divider noise shape are now missed. The worst spurs lie at N = 7 next to the integer (F = 65408 to 65472, band 2), 48 to 97 kHz, after the LMS trim. Run by hand on the ff parameter file without the switch charges, the model gives −36.18 dBc and 0.877 dB, and without any of the DAC pulse terms −40.36 dBc and 0.621 dB. The out switches' charge grows with vctrl, and the open edge sees vctrl after the pulse has moved it by an amount that depends on the code and the lead, so the DAC's charge is no longer linear in the code. The divider noise figure takes the output phase at the reference edge and adds the divider edge's offset at the nominal frequency, so the DAC's in-cycle kicks between the two edges enter it as well. At ss the spur sweep lost lock at N = 13, F = 65472 (band 15) after 66 of its 130 words, the worst of which was −41.61 dBc. The cause is given in the note on the pump edge charge.

Both misses are the model's view of the DAC as drawn, so they stand until the design or its characterisation changes. A DAC whose out switch charge does not follow vctrl (for example with dummy switches of half size on out, or a replica that holds the unit drains at out through each edge) would remove the nonlinearity. The ripple and the TIE transient above are open as well.


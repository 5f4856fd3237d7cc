# Logic: lock window opens after the smallest lock lead

In lock the divider edge leads the reference edge by about code/32 of a VCO period, scaled by the DAC gain, so the lead falls to a fraction of a nanosecond when the modulator asks for the smallest DAC codes. The lock window (win from dacgate) only rises win_rise_delay_s after the divider edge, 0.22 ns at tt and 0.33 ns at ss, 1.71 V and -40 C. The logic sampled win at the reference edge, so a reference edge that came before the window had risen counted as a miss, although the loop was in lock.

At tt such misses were isolated. At N = 13, the model showed settled leads from 0.067 ns and 105 misses in 16299 settled cycles (F = 47186), so four misses in 16 cycles never came together. At ss and -40 C, the model bench lost lock in the fractional-spur sweep at N = 13, F = 49152, in band 15. The sweep had raised the DAC trim of that band to 47 and 48. DAC codes 5 and 6 then came with leads of 0.29 to 0.30 ns, five misses fell within 16 cycles, and the loss of lock started a new search, so frac_spur_dbc had no value at this crossing. Once the divider deck timed the window on a whole divider period and the model took the pump's edge charge (see the notes on the window's start pulse and on the pump edge charge), the model bench lost lock the same way at ss and 125 C, at N = 13, F = 65472.

This is a design fault of margin in the lock detector. The window must be high at the sampling instant for every lead that the loop holds in lock, and the rule of four misses in 16 cycles hides the fault only while small codes are rare.

## Fix

The analog top samples win in a kit flip-flop (dfxtp_1) clocked by the reference through four dlymetal6s6s_1 delay cells, and hands its Q to the logic as win. The logic samples that level on the next reference edge, as before, so the RTL is unchanged. The chain gives 0.47 to 0.86 ns over the corners. dlygate4sd3_1 was not used, because its 0.5 um hvt PMOS falls on a kit model bin that fails the BSIM parameter check at ss, at 125 C and at -40 C. The sign-off runs skip that check, and two such cells then come out faster at ss (0.66 ns) than at tt (0.79 ns) in a scratch deck.

The model bench measures the delay from the reference to the flip-flop's clock in its own deck (benches/model_window.sp), which also checks that the flip-flop passes a high and a low win. The delay goes to the model as win_sample_delay_s, and the model bench refuses a delay or a window rise outside 0 to 2 ns. At each reference edge the model now gives the logic the level of win at the previous reference edge plus that delay.

The table gives the delay and the lead range in which the window is high at the sampling instant, from win_rise_delay_s less the delay up to three VCO periods at 700 MHz plus win_fall_delay_s less the delay (schematic, model bench runs named below). The flip-flop's setup time of some tens of picoseconds narrows both ends. The largest lead in lock, about (34/32 + 1) VCO periods, is 2.95 ns at 700 MHz.

| Corner | win_sample_delay_s | win_rise_delay_s | Window high for leads |
|---|---|---|---|
| tt | 0.607 ns | 0.221 ns | -0.39 to 4.21 ns |
| ss | 0.848 ns | 0.279 ns | -0.57 to 4.20 ns |
| ff | 0.471 ns | 0.192 ns | -0.28 to 4.20 ns |
| ss, -40 C | 0.863 ns | 0.333 ns | -0.53 to 4.21 ns |

## Figures

The table gives the model bench's figures (schematic, `signoff sim signoff/ladfrac.toml model --corner C -j 1 --out build/signoff-window-C` at tt, ss and ff, and `--corner ss --at temp=-40 --out build/signoff-window-ss-cold`). Before are the runs named in the note on the window's start pulse, on the tree of commit 68dc519.

| Corner | Run | Worst spur | In-band settling | Band-crossing settling | Divider noise |
|---|---|---|---|---|---|
| tt | before | -41.32 dBc | 1.36 us | 7.64 us | 0.966 dB |
| tt | after | -41.27 dBc | 1.36 us | 7.64 us | 0.966 dB |
| ss | before | lock lost at N = 13, F = 65472 | 1.76 us | 8.58 us | 0.549 dB |
| ss | after | -36.25 dBc | 1.76 us | 8.58 us | 0.549 dB |
| ff | before | -31.83 dBc | 1.04 us | 7.80 us | 1.055 dB |
| ff | after | -31.83 dBc | 1.04 us | 7.80 us | 1.055 dB |
| ss, -40 C | after | -36.69 dBc | 1.64 us | 9.46 us | 0.576 dB |

Bandwidth and phase margin are unchanged at 2.52 to 2.70 MHz and 53.3 to 53.7 degrees at tt, 2.45 to 2.62 MHz and 52.3 to 53.1 degrees at ss and 2.80 to 2.90 MHz and 52.5 to 52.6 degrees at ff. At ss and -40 C they are 2.49 to 2.59 MHz and 53.0 to 53.4 degrees. The loop now holds lock through the whole fractional-spur sweep at every corner run. At ss, at both temperatures, the worst spur meets the specification's limit but not its stretch goal of -38 dBc, a margin that moves by several decibels with picosecond changes of the gate delays (see the note on the window's start pulse). At ff the worst spur and the divider noise miss their limits by the same figures as before this fix (see the note on the window's start pulse).

The model counts the reference edges in lock at which the logic takes win low. Over the whole fractional-spur sweep at tt it counted 6958 misses in 2129920 samples with the window sampled at the reference edge, 87 of 16384 at N = 13, F = 47186, and none with the delayed sample. The sweeps at ss and at ss and -40 C counted none in 2129920 samples each, the latter in the bench run itself. The other counts are model runs of the tt and ss parameter files above outside the bench (build/window-dev/miss), the earlier count with the model of commit 173d756 and only the counter added.

The loop bench's decks take the new top unchanged. Its cycles runs at tt (`LOOP_MODE=cycles signoff sim signoff/ladfrac.toml loop --corner tt -j 1 --out build/signoff-window-loop`, schematic) give a first-cycle correction of -1.086 and 0.854 of Icp times 0.5 ns over C1 + C2, a DAC unit of 1.007 of Icp·Tvco/32 and 4.63 mW, against -1.078, 0.856, 1.006 and 4.61 mW before (build/signoff-cycles), with no count error.

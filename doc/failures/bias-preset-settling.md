# bias: preset level settled in microseconds through the divider string

The first three-level preset took its levels from taps of the 45-part divider string, so the filter's 46 pF and the preset switches charged through about 27 kOhm of string (τ about 1.2 µs). The same string made the pump reference vref, so every preset step also moved the pump current. The bias bench's step runs on that string (schematic, `signoff sim signoff/ladfrac.toml bias --corner tt` and `--corner ss`, 10 µs windows) gave the figures below. No step settled inside its window: at the end of the window the search level still lay 3.0 mV below its rest value after the step from 0.45 V and 5.5 mV above it after the step from 1.25 V, so the true times are longer than those printed.

| Figure | tt | ss |
|---|---|---|
| preset_settle_lock_045_ns | 8763 | 9345 |
| preset_settle_search_low_ns | 7037 | 8467 |
| preset_settle_low_high_ns | 8309 | 8972 |
| preset_settle_high_low_ns | 8066 | 9116 |
| preset_settle_high_search_ns | 8139 | 8879 |
| preset_settle_lock_125_ns | 9300 | 9999 |
| vref_move_mv | 192 | 165 |
| ncp_move_pct | 35.3 | 31.1 |

The gain measurement waits 0.5 µs and the first search count 0.24 µs, so the counts would have been taken on a moving vctrl.

## 1. Fix

The levels now come from a class AB buffer on vpre. A bandgap gives the low gain point, and about one pump unit of current through two filter-film resistors below vpre sets the search level and the high gain point a fraction of vdd above it, with vsel choosing which tap the buffer holds at the bandgap level. The string carries only the gate of the pump reference amplifier. The filter's preset switches are twice as wide as before.

## 2. Attempts

The attempts below were run on scratch copies of the bias with the preset closing onto the filter from 1.25 V and 0.45 V (schematic, outside the bench). The figure is the time to 1 mV of vpre, vctrl and vc1 after the step from 1.25 V, the slowest case for the first five. B is the buffer's mirror ratio to the output and W the width of the input and follower devices.

| Design | tt | ss | ss, −40 °C |
|---|---|---|---|
| 1. B 4, W 4 µm, PMOS loads pfet_01v8 | 448 ns | | |
| 2. B 6, W 4 µm | 298 ns | | |
| 3. B 6, W 12 µm, 1.8 pF on vpre | 265 ns | 361 ns | 402 ns |
| 4. B 6, W 24 µm | 360 ns | 407 ns | does not settle |
| 5. B 8, W 12 µm, PMOS loads pfet_01v8_lvt, 1.8 pF on vpre | 198 ns | 308 ns | 394 ns |

The first attempt settled too slowly into the 46 pF in the linear tail, and the second and third raised the buffer's transconductance. The fourth put so much capacitance on the followers' outputs that the buffer rang at ss and −40 °C. At ss and −40 °C the falling step is set by how much current the buffer can sink while the preset switches, whose sources sit at vpre, conduct weakly near 0.9 V. The fifth attempt overshot by 25 to 47% of a vsel step with the preset open, and with 5 pF on vpre in place of 1.8 pF it is the buffer of the design (loop phase margin 61 to 67° with the preset open and at least 69° with it closed, over the corners and crossings, from an AC run with the loop opened at the buffer's inverting input).

With that buffer and the bandgap of the note on the level's mismatch, the bias bench gave 431 ns at ss and −40 °C, in the step from the low to the high gain point. There the switches see 0.75 V of drive, vctrl trailed vpre by 11 mV 100 ns after the step and its tail decayed with about 105 ns. Twice the switch width (8 units of w=5 on vc1 and 2 on vctrl) brought that step to 261 ns. The off leakage at 125 °C doubles to 0.57 nA (filter bench at tt, ss and ff), about 0.2 ps of static phase offset at the loop's pump current.

## 3. Result

The bias bench gives the figures below on the schematic (`signoff sim signoff/ladfrac.toml bias --corner C`, and `--corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=1.71` for the crossings).

| Figure | tt | ss | ff | ss, −40 °C | ff, 125 °C, 1.71 V |
|---|---|---|---|---|---|
| preset_settle_ns | 155 | 187 | 105 | 261 | 129 |
| search_error_max_pct | 1.13 | 0.81 | 0.89 | 0.93 | 0.71 |
| vref_move_mv | 0.018 | 0.011 | 0.023 | 0.014 | 0.015 |
| ncp_move_pct | 0.34 | 0.28 | 0.42 | 0.35 | 0.34 |
| supply_ua | 212 | 196 | 238 | 152 | 288 |

The bias drew 88 µA at tt with the string. The buffer takes 101 µA of it at tt, most of it the class AB output at rest and 10 µA the level chain, and the bandgap 23 µA (supply of each section at the operating point, scratch deck).

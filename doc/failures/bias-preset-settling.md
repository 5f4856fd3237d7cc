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

The levels now come from a class AB buffer on vpre. A bandgap gives the low gain point, and a pump unit current through two filter-film resistors below vpre sets the search level and the high gain point a fraction of vdd above it, with vsel choosing which tap the buffer holds at the bandgap level. The string carries only the gate of the pump reference amplifier. The preset switches of the filter are unchanged.

## 2. Attempts

The attempts below were run on scratch copies of the bias with the preset closing onto the filter from 1.25 V and 0.45 V (schematic, outside the bench). The figure is the time to 1 mV of vpre, vctrl and vc1 after the step from 1.25 V, the slowest case. B is the buffer's mirror ratio to the output and W the width of the input and follower devices.

| Design | tt | ss | ss, −40 °C |
|---|---|---|---|
| 1. B 4, W 4 µm, PMOS loads pfet_01v8 | 448 ns | | |
| 2. B 6, W 4 µm | 298 ns | | |
| 3. B 6, W 12 µm, 1.8 pF on vpre | 265 ns | 361 ns | 402 ns |
| 4. B 6, W 24 µm | 360 ns | 407 ns | does not settle |
| 5. B 8, W 12 µm, PMOS loads pfet_01v8_lvt, 1.8 pF on vpre | 198 ns | 308 ns | 394 ns |

The first attempt settled too slowly into the 46 pF in the linear tail, and the second and third raised the buffer's transconductance. The fourth put so much capacitance on the followers' outputs that the buffer rang at ss and −40 °C. At ss and −40 °C the falling step is set by how much current the buffer can sink while the preset switches, whose sources sit at vpre, conduct weakly near 0.9 V. Switches three times wider gained only 57 ns there, so they were left as they are. The fifth attempt overshot by 25 to 47% of a vsel step with the preset open, and with 5 pF on vpre in place of 1.8 pF it is the design (loop phase margin 61 to 67° with the preset open and at least 69° with it closed, over the corners and crossings, from an AC run with the loop opened at the buffer's inverting input).

## 3. Result

The bias bench gives 206 ns at tt, 318 ns at ss and 189 ns at ff, and 409 ns at ss and −40 °C and 180 ns at ff, 125 °C and 1.71 V (schematic, `signoff sim signoff/ladfrac.toml bias` at each corner and crossing). The pump reference moves by at most 0.023 mV and the pump unit current by at most 0.18% during the steps. The bias draws 201 µA at tt, against 88 µA with the string.

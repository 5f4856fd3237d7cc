# dac: references cut while en was low, and a slow tb after a pump-code change

While en was low the DAC opened the drain switch of its trim leg, pulled nd to ground and tb to vdd. Every enable then recharged tb, the gate line of 111 unit cells of w=8 l=8 (7100 µm² of gate), from the current of an 8-unit diode, about 0.27·Icp. The logic raises dacen only in the run state, so each search and each cold start left the loop uncancelled for microseconds. The dac bench tied en high and the model switched the DAC at once, so neither showed it.

The dac bench now runs three steps on a bias, pump and DAC of their own, each from its operating point: en rising at pump code 5, and the pump code stepping from 6 to 5 and from 5 to 6. Code 5 is the lowest in use at any corner, since the model bench's tables hold 6 at tt, 9 at ss and 5 at ff in every band. Each run is judged on the DAC's static current, gate held high, against the operating point at its end, and the row dac_enable holds the worst time to within 1% at 100 ns. On the netlist before this change (commit 38812b3) the bench at tt (`signoff sim signoff/ladfrac.toml dac --corner tt -j 1 --samples 0`, schematic, run on a copy of the project) gave the following.

| Run | Within 1% of final |
|---|---|
| en at code 5 | not within 144 ns, the current still 100% below its final value |
| code 6 to 5 | 1978 ns |
| code 5 to 6 | 1770 ns |

A longer scratch run of the same chain at tt reached 90% of the final current 5.4 µs after en at code 5.

## 1. Fix

en now steers the outputs only. The second stage of each code buffer is a NOR with enb, so no group is selected while en is low and every unit runs into dump. The leg's drain switch and the pull-downs of nd and tb are gone, so the references stay biased and only the bias's pd cuts them. After en the current is within 1% in 2 ns at tt, ss and ff. While en is low the out switches no longer move at the gate edges, so a DAC held off puts no switch charge on out.

A code change still moves every mirror of the chain from the pump's nref through dacref and nd to tb. The tb diode is now 32 units, fed by 8 NMOS cells in place of 2, so its gm is four times larger at the same mirror ratio while the gate load grows from 111 to 135 units. It costs Icp of supply (the static DAC at code 34 draws 176.1 µA against 148.7 µA at pump code 11, tt).

## 2. Attempts

Each attempt was judged on the step from code 6 to 5 at tt, to within 1% of the final current. The first three rows come from a scratch deck of the same bias, pump, DAC and filter, the last two from the dac bench's settling runs in a cut-down deck (schematic, build/scratch, not sign-off runs).

| Attempt | Within 1% of final |
|---|---|
| Original | 1979 ns |
| References biased, 8-unit tb diode | 1881 ns |
| References biased, 64-unit tb diode | 658 ns |
| 64-unit tb diode, and the pump's dacref diode 64 cells at 2·Icp in place of 16 at Icp/2 | 486 ns |
| tb ideal: the trim leg's own current | 469 ns |

The 32-unit diode is kept. The 64-unit diode gains another 20% for twice the extra supply and 56 more unit cells. Beyond tb the limit is dacref, which carries 48 gates of the pump and the leg's 86 gates of w=4 l=4 (2140 µm² in all) from 16 cells at Icp/2. With no DAC on it, dacref alone moves within 1% of its step 250 ns after a code change at tt. At code 5 the pump's nref and dacref run on 3 and 8 µA into long-channel gates of hundreds to thousands of square micrometres, so 100 ns needs several times the current in each mirror of the pump and the DAC, or a wait in the sequencer between a pump-code change and dacen.

## 3. Result

The dac bench on the kept design (`signoff sim signoff/ladfrac.toml dac --corner CORNER -j 1 --samples 0`, schematic) gives the following. The time constants are the settling error's integral over the initial error, which the model bench measures the same way at code 5 and the loop model takes.

| Corner | en | Code 6 to 5 | Code 5 to 6 | Time constant, 6 to 5 |
|---|---|---|---|---|
| tt | 2 ns | 838 ns | 710 ns | 352 ns |
| ss | 2 ns | 1098 ns | 918 ns | 462 ns |
| ff | 2 ns | 634 ns | 542 ns | 270 ns |

The row dac_enable is missed at every corner and stands in the pending list. At tt, ss and ff the model bench fills every band with the same pump code, so no band change moves the code there, but at ff, 125 °C and 1.71 V the table holds codes 12 and 13. The DAC's charge did not move: at tt the one-period charge at code 34 is 1.0478 and 1.0491 of 34·Icp·Tvco/32 at 700 and 350 MHz (1.0477 and 1.0492 before), the unit 1.0417 of Icp/32 (1.0416), and the trim gains 0.7200 and 1.3491 at trims 0 and 63 (0.7199 and 1.3490). The INL over 30 fixed-seed mismatch samples is 0.019 to 0.132 LSB at tt (`--samples 30`). The model bench at tt measures time constants of 0.74 ns after dacen and 346 ns after the code step, and its rows at tt did not move (bandwidth 2.52 to 2.70 MHz, fractional spur −41.78 dBc, divider noise 0.91 dB, band-crossing settling 7.64 µs).

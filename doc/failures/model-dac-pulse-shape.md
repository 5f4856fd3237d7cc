# Model: the DAC pulse on transistors is later and has edges the model lacks

The DAC on and off runs of the loop bench were compared with the model over the same cycles, with this release's blocks at tt (stand-in logic, band 14, pump code 6, trim 32, the parameters of the loop bench's characterisation). With the DAC off the model's swing of vctrl at the longest lead is within 8% of the transistor charge path, and its TIE and rms phase error within 9%. With the DAC on the TIE and the rms phase error still agree within 10%, but the swing at the longest lead is 23% low at word A (5.80 mV against 7.52 mV) and 22% low at word B (6.78 mV against 8.69 mV). The 50 MHz ripple of vctrl is 0.02 to 0.06 mV in the model against 0.84 to 0.89 mV on transistors.

## Cause

In the model the DAC sources its code for the gate itself, from 186 ps after the divider edge for one period less 99 ps, as the dacgate's gate is characterised. On transistors the DAC current follows the gate through its stretch and steering chain. In the longest-lead cycle at word A it starts about 0.35 ns after the gate rises and ends about 0.45 ns after it falls. The out switches take about 3 fC from vctrl as they close and give about 6 fC as they open, a step of −0.9 mV and a bump of +1.6 mV. The rise of vctrl while the DAC outweighs DN is 7.3 mV on transistors against 5.8 mV in the model. DN also starts about 0.25 ns after the divider edge on transistors, where the model starts it at the edge. The mean charge still balances at nearly the same lead, 1.44 ns against 1.42 ns.

## Fix

The model bench should characterise the DAC current's delay after each gate edge and the charge of its switch edges, and the model should start and end the DAC pulse there and add that charge at the edges. Until then the model's swing and 50 MHz ripple with the DAC on are optimistic, and the comparison's swing ratio with the DAC on is outside 20%.

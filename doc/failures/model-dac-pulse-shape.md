# Model: the DAC pulse on transistors is later and has edges the model lacks

The DAC on and off runs of the loop bench were compared with the model over the same cycles (stand-in logic, band 12, pump code 11, trim 32, tt parameters of the model bench). With the DAC off the model's swing of vctrl at the longest lead is within 6% of the transistor charge path, and its TIE and rms phase error within 3%. With the DAC on at word B (699.7 MHz) the TIE and phase error still agree within 3%, but the swing at the longest lead is 12.4 mV in the model against 15.7 mV on transistors, 21% low, and the 50 MHz ripple of vctrl is 0.10 mV against 0.88 mV.

## Cause

In the model the DAC sources its code for the gate itself, from 186 ps after the divider edge for one period less 99 ps, as the dacgate's gate is characterised. On transistors the DAC current follows the gate through its stretch and steering chain. In the longest-lead cycle at word B it starts about 0.4 ns after the gate rises and ends about 0.5 ns after it falls, and the out switches put a step of about −6 fC on vctrl as they close and a bump of about +12 fC as they open. The rise of vctrl while the DAC outweighs DN is 15.1 mV on transistors against 10.6 mV in the model. On transistors DN also starts about 0.25 ns after the divider edge, where the model starts it at the edge. The mean charge still balances near the same lead, 1.46 ns against 1.40 ns.

## Fix

The model bench should characterise the DAC current's delay after each gate edge and the charge of its switch edges, and the model should start and end the DAC pulse there and add that charge at the edges. Until then the model's swing and 50 MHz ripple with the DAC on are optimistic, and the comparison's swing ratio with the DAC on is outside 20%.

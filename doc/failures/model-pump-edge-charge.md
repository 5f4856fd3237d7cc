# Model: the pump's switch edges carry charge the model lacked

The model drove UP and DN as ideal pulses of their static currents. On transistors the cycle of the model bench's PFD deck (pump code 16, output held at 0.85 V, divider edge 2.06 ns ahead of the reference edge, tt) carries −3.72 fC beyond those pulses, almost all of it in the spike as DN's switches close. The same deck run by hand with the output at 0.55, 0.73 and 1.15 V moves it by about 0.6 fC, and the charge scales with the pump code.

The rectangular DAC pulse hid this in the loop bench's comparison with the DAC on, because the charge that the DAC pulse lacked nearly matched it. With the DAC pulse given its delays and switch charge (see the note on the DAC pulse shape) but no pump edge charge, the model's mean lead with the DAC on came out 153 and 146 ps longer than the transistors' at words A and B, and its TIE 56% and 53% high. With the DAC off its divider edges fell 166 and 152 ps earlier than the transistors'. These model figures were run by hand on the parameters and waveforms of the run named below.

## Fix

The PFD deck of the model bench integrates the pump current over the cycle, from 1 ns before the divider edge to 3 ns after the reference edge. The model bench takes off the UP and DN pulses of the static currents for the PFD's reset delay and the lead, and writes the rest as `pump_edge_charge_code16_c`. The model puts that charge on vctrl as DN starts, in proportion to the pump code. In the run of `LOOP_MODE=compare signoff sim signoff/ladfrac.toml loop --corner tt -j 1 --out build/signoff-dacpulse` (schematic) the model's mean lead is then within 68 ps of the transistors' with the DAC on and within 81 ps with it off, and the TIE with the DAC off within 8%.

## Consequence at ss

The edge charge is balanced with UP time, so the lead in lock falls by about the charge over the DN current, some 100 ps at ss with pump code 9. In the model bench at ss (`signoff sim signoff/ladfrac.toml model --corner ss -j 1 --out build/signoff-dacpulse-model-ss`, schematic) the spur sweep then lost lock at N = 13, F = 65472 in band 15, and frac_spur has no value. Run by hand on that parameter file, the word holds lock without the edge charge (−33.90 dBc) and with the lock window opening at the divider edge (−36.26 dBc). This is the fault described in the note on the lock window opening after the smallest lock lead, now reached at ss and room temperature as well, and its proposed fix covers it.


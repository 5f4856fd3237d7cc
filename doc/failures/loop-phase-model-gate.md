# Loop: the phase model opened the DAC gate at the divider edge

The settling deck's phase model of the ring, divider and dacgate opened the DAC gate as div rose and closed it 85 ps short of one VCO period later. The characterisation's divider run gives the transistor dacgate's gate 591 ps after the VCO edge that starts the divider pulse, 186 ps after div, and its fall 492 ps after the next VCO edge (tt). The settling and DAC on and off runs therefore put the DAC's charge about 0.18 ns earlier in each cycle than the circuit does, against a model that takes the measured delays, and the comparison of the two judged a difference of the decks rather than of the model.

## Fix

The phase model takes the gate's rise and fall delays and its length in VCO periods from the characterisation's divider run, as it already took the divider's delay. The loop bench on a copy of the checkout with this change alone (`signoff sim signoff/ladfrac.toml loop --corner C -j 1`) gives these figures (schematic charge path with the phase model).

| Corner | Lock (ppm) | Model agreement (% of the step) | Lead against (34/32)·Tvco | DAC-on swing ratio, words A and B |
|---|---|---|---|---|
| tt | 26.3 (was 23.0) | 4.8 (was 5.3) | 0.979 (was 0.981) | 1.19, 1.19 |
| ss | 30.2 (was 50.1) | 15.0 (was 16.1) | 1.018 (was 1.045) | 1.14, 1.16 |
| ff | 43.2 (was 27.0) | 8.7 (was 9.5) | 0.965 (was 0.959) | 1.17, 1.17 |

The earlier figures are from the loop bench before the change, with the model of that time, whose DAC pulse was rectangular.

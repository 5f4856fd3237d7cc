# Model comparison: the last reference edge of a DAC run had no divider edge

The DAC on and off runs of the loop bench last 0.7 µs, and their figures were taken from 0.2 to 0.7 µs. With the DAC off at word A at tt (C1 of 30 units, band 12, pump code 11) the first reference edge falls at 19.58 ns, so the window held an edge at 699.58 ns whose divider edge would have come after the end of the run. The nearest divider edge in the file was then the one 21 ns earlier. That single cycle moved the mean lead from +73 ps to −772 ps and the rms phase error from 711 ps to 4,197 ps, and the swing measurement refused the run, because the cycle's window reached 8 ns past the end.

## Fix

The figures of the runs and of the model are taken from 0.2 to 0.68 µs, 24 reference periods, so every reference edge in the window has its divider edge and its swing window inside the run.

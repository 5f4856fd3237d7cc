# Model comparison: the DAC runs' operating points

The settled runs with the DAC on and off start from an operating point with vctrl, vc1 and the ring's phase preset. In the DAC-on run at word A at tt (C1 of 30 units, band 12, pump code 11) the operating point settled with the phase detector's DN flip-flop set, so the pump pulled vctrl from 0.856 V to 0.713 V before the first reference edge reset it at 21 ns. The first divider edge came 1.4 ns late and the loop had not recovered in the window. Its TIE from 0.2 to 0.68 µs was 166 ps, against 42 ps with the DAC off and 14 ps in the model, so the DAC seemed to make the jitter worse. The other three runs started with the detector reset.

## Fix

The start file of each run guides the operating point to up and dn low with a .nodeset, as the runs started in lock on transistors do. Guiding upb and dnb as well kept the operating point of that run from converging (gmin and source stepping both failed), so only up and dn are guided. With the same guide all four runs start with the detector reset. The settling run's start file sets only vctrl, vc1 and the phase, so it can start the same way.

With this release's blocks at tt (C1 of 24 units, band 14, pump code 6) the operating point of the DAC-off run at word B found no solution at all, with or without the guide: gmin stepping, source stepping and the transient operating point failed in turn, and the run stopped at its start. The runs at word A converged. The decks of word B are therefore composed after the runs of word A, and each takes the operating point of the word-A run with the same DAC state (its DAC, pump, bias and sense nodes, from the ngspice log) as a .nodeset, with which both converge at once.


# Logic: search and gain counts started before vctrl and the divider were ready

The gain measurement waited 25 reference cycles after each vsel step, the first count of a search 12 cycles, and each later search count 3 cycles after its band change. The edge count lags the divider by two synchroniser stages and the preset ports follow the sequencer by one register, so the gain counts took edges from 23 cycles after each vsel step and the first search count from 10 cycles after the preset closed. The preset is being redesigned to settle within 1 mV in at most 0.5 µs after its largest step, from a lock voltage at either end of the tuning range to the search level, and after each vsel step. The 12 cycles also covered the modulus's crossing to the divider only while the divider clock ran near the reference, but it runs at about half the reference at the slowest band and corner. In the logic bench with the divider's edges held from the logic for 200 edges from the commit, the previous logic counted the stopped divider and chose band 12 for a word whose nearest band is 11.

## Fix

Every count waits until its window begins 25 cycles (0.5 µs) after the last change of vsel or preset on the ports, and until the divider domain has acknowledged the setting word, which now carries the band as well as the modulus. The waits are parameters with their reasons beside them. A search entered from lock takes 366 to 367 cycles in the logic bench, against 345 before: 108 cycles on the first band from the preset step, and 86 on each later band, of which 6 are the acknowledgement and sequencing. With the divider held for 177 cycles after the preset step, the first band is held 263 cycles and the search chooses band 11. The Icarus testbench checks that each of its 90 counts starts with its window at least 500 ns after the preset's last step, and none while its divider stands still.

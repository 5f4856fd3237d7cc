# dac: enable switch in the source cost gain and trim range

The trim leg was first enabled by a PMOS switch between vdd and the sources of its dacref units. Its 6 to 9 mV drop came straight off their gate drive, so the leg ran 7% low and lost more as the trim added current, which compressed the trim range to 0.74 to 1.17 (schematic, tt, dac bench). The enable is now an NMOS switch on the drain side of the leg, where the drop has no effect, and the range is 0.73 to 1.24 at tt, ss and ff.

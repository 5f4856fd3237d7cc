# vco: switching PMOS at 0.3 um left no room to starve the ring

The first ring used 0.3 um for every switching device. The regular pfet_01v8 has a threshold near 0.95 V at that length (0.7 V at 0.15 um), so even with the rail sources made ten times the reference the ring ran at about 1 GHz in the fastest band and vctrl moved it by only 4%. The ring had become limited by its own switches instead of by the rail currents. The switching and latch PMOS were moved to 0.15 um, which lifts the unstarved ring to about 1.5 GHz, and the rail currents were then lowered until the fastest band sat near 800 MHz with the rails in control. The NMOS switches stay at 0.3 um.

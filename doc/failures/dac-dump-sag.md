# dac: dump sagged while the gate was high

The first dump follower had no capacitor on dump, and its sink stayed connected during the gate pulse. With the selected units away, the sink pulled dump from 0.85 V to 0.63 V within 1.4 ns at code 34 (schematic, tt, dac bench transient), so the units came back to a wrong level when the gate fell. A switch that cut the sink during the pulse removed the sag, but it was dropped when the units were made to run all the time (see the note on code changes). Dump now carries a 1.8 pF capacitor and the sink stays connected. Dump moves by about 30 mV at code 34 and is back within 2 mV of out before the next gate.

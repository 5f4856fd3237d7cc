# dac: narrow trim cells gave a corner-dependent trim range

The trim LSB cells were first pfet_01v8 at w=0.5, meant as 1/8 of the w=4 l=4 unit. The narrow-width effect made them 0.15 of a unit at tt, 0.12 at ss and 0.18 at ff, so the gain at trim 63 moved from 1.16 to 1.32 over the corners (schematic, dac bench). Trim2..trim0 now use stacks of eight unit devices in series, which keep the unit's width and give 0.117 of a unit within 1% at tt, ss and ff. Trim5..trim3 are whole units.

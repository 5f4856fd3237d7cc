# bias: beta multiplier too sensitive to threshold mismatch

The first core ran one unit in each branch with K = 4, so about 90 mV across the resistor carried the whole threshold offset of the pair. Over six fixed-seed mismatch samples of the bias bench (schematic, tt) the NMOS unit current spread from 7.5 to 10.8 uA. The branches are now two units each and the gain device is 16 units (K = 8), with the resistor shortened to keep 10 uA a unit. The same six samples give 8.5 to 10.4 uA, and the supply current rises from 38 to 58 uA.

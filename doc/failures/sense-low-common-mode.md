# sense: NMOS input pair too slow at 0.45 V common mode

The first comparator used a low-threshold NMOS input pair. At 0.45 V common mode and tt the integrating node fell by only about 5 mV/ns, so no decision was reached within the 10 ns clock-high phase and the bisection returned an offset of -28 mV. The input pair was changed to low-threshold PMOS devices in their own well, with the comparator inverted (tail to vdd, nodes discharged in reset). A PMOS device of the same size carries about 20 times more current at 0.45 V of gate drive, which covers 1.25 V common mode at a 1.71 V supply.

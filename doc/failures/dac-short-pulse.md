# dac: a one-period pulse carried about 0.92 of its charge

At pump code 11 a one-period gate at code 34 and mid trim delivered 0.916 of 34·Icp·Tvco/32 at 700 MHz and 0.967 at 350 MHz (schematic, tt, dac bench with dacgate driving the gate and Icp taken as the pump's charge slope). Three causes added up. The gate from dacgate is 0.946 of a period at 700 MHz and 0.974 at 350 MHz, about 77 ps short at both. The steering switches took another 60 to 80 ps, because the units' current reached out about 0.34 ns after the gate rose but stopped 0.28 ns after it fell. The unit current at mid trim was 0.99 of Icp/32. The pump's own extra DN charge is small, 0.4 to 0.6 of a unit per cycle.

The gate now passes through a NOR with a copy of itself delayed by two inverters, so the pulse at the units ends later than it starts and makes up the lost time at both frequencies. The trim mirror was changed at the same time (see the note on the trim top), which puts mid trim at 1.02 of Icp/32. The same bench now gives 1.028 at 700 MHz and 1.020 at 350 MHz.

The bench first repeated the gate every six VCO periods. Dump then had not recovered from the previous pulse and sat about 30 mV below out, and the charge differed by 11% between the two frequencies. The gate now repeats once a reference period, as in the loop.

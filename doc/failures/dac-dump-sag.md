# dac: dump sagged while the gate was high

The dump follower sank the array current through an NMOS that stayed connected during the gate pulse. With no current arriving, that sink pulled dump from 0.85 V to 0.63 V within 1.4 ns, and the units returned to dump at the wrong level when the gate fell (schematic, tt, dac bench transient). The sink is now cut from dump by a switch driven in step with the steering drivers, and four units keep it biased. Dump stays within a few millivolts of out across the pulse. A first version parked the sink on vdd instead, which drew about 1 mA whenever the gate was held high, so the park switch was removed.

# bias: offset of the pump reference amplifier

The amplifier that forces vref across the five filter-film segments first had an lvt follower (w=10 l=0.5) and narrow lvt input devices (w=1 l=1). The follower's gate then sat about 0.55 V above rx, which left the input device on that side in triode, and rx settled 34 mV below vref at tt, so the pump current was 7% low (bias bench operating point). A native follower puts its gate within about 0.05 V of rx, the input pair is now w=2 l=2, and the mirror under it is lvt so that its diode sits near the other drain. rx now lies 1.6 to 5.7 mV above vref at tt, ss and ff.

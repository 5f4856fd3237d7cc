# vco: tuning reach collapsed at ss

With the stage nodes loaded by their wire estimate and the rails scaled up for speed, band 15 reached only -8.7% and +8.9% about its centre at ss (1.71 V, 125 C). The reference current then held 70 uA of floor from nb and rose only from 72 to 143 uA over vctrl 0.45 to 1.25 V, and the ring was close enough to its unstarved speed that the frequency grew as about the 0.25 power of the current.

The floor was cut to 40 uA (four units), the vctrl device widened to 4 um and its degeneration shortened to about 0.76 kOhm, so the reference now runs from about 44 to 196 uA at tt and most of it follows vctrl. The rails were raised to 7 times the reference with the switching devices doubled. Band 15 now reaches -25% and +16% at ss, and every band at least 24% each way at tt. Kvco/f at the band centres rose from about 0.55 to about 1.0 per volt at tt.

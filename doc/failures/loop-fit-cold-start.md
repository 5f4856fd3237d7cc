# Loop: fit and ring runs from a cold start

The loop bench's fit deck started the ring, its bias and buffers cold under uic, with the supply ramped over 10 ns and en at 30 ns, and measured its first band from 200 ns. The ring run that gives the cycles runs their start did the same for 240 ns. Started instead with the supply at its value and every node at its operating point, en at 1 ns and the first band measured from 10 ns, the same fit deck gives the ring's frequencies 1.1% lower (composed fit deck of a tt loop bench run, ngspice alone, schematic).

| Point | Cold start under uic | From the operating point |
|---|---|---|
| band 15 at 0.75 V | 759.9 MHz | 746.6 MHz |
| band 14 at 0.75 V | 702.4 MHz | 692.9 MHz |
| tuning point at 0.76 V | 711.5 MHz | 703.1 MHz |
| tuning point at 0.84 V | 782.8 MHz | 774.0 MHz |
| gain point at 0.95 V | 860.6 MHz | 851.4 MHz |
| kit buffer delay, ldiv to div | 128.1 ps | 128.5 ps |
| CPU of the run | 329 s | 99 s |

The characterisation's ring deck, which starts from its operating point, gives 774.1 MHz in band 14 at 0.85 V on the same corner. Which node of the cold start was still moving at 200 ns was not isolated.

## Fix

The fit and ring decks start from the operating point with the supply at its value, and the ring from en at 1 ns. The ring run lasts 60 ns instead of 240 ns. The phase model's centre and gain, the lock voltages and the cycles runs' start all come from the settled ring.

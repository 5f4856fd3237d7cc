# vco: Kvco/f moves with temperature by a factor of four

The reference current of the ring is a floor of four units from nb plus the current of an lvt NMOS driven by vctrl over a short degeneration. At the centre of the tuning range that device runs with little overdrive, so its threshold sets how large a part of the reference follows vctrl, and the threshold moves by about 1 mV/K. Kvco/f at the band centres is 0.61 to 0.71 per volt at ss (125 C), 0.98 to 1.12 at tt, 1.41 to 1.59 at ff (-40 C), 1.71 to 1.92 at ss and -40 C, and 0.41 to 0.48 at ff, 125 C and 1.71 V. The hot crossing also reaches only +11.6% above the centre of band 15.

No change to the ring holds it yet. The loop takes each band's gain from the cold-start measurement into the pump table, and a reference for the ring referred to the preset level instead of to ground is the candidate for a flatter gain.

# sense: five trim bits too few for a low-threshold PMOS pair

A binary search of the trim code leaves the offset anywhere between zero and one step, so the step must stay below 0.3 mV, and 31 steps then span only about 8 mV. That covers plus and minus three sigma only if the input-referred spread is under about 1.3 mV. The low-threshold PMOS pair (10.9 mV um per device in the kit's mismatch model) would need about 140 um2 a device for that, which is 1.2 pF of gate on each filter node. The regular 1.8 V PMOS matches better but conducts only 0.57 uA at 0.9 V of gate drive (W/L 16, tt), so it has no headroom at 1.25 V common mode and a 1.71 V supply.

The preamplifier pair is now the 3.3 V native NMOS. Its mismatch is 8.2 mV um per device on an oxide with a third of the capacitance per area, so it matches about twice as well for the same load on the filter. Its threshold lies below zero, which keeps the tail in saturation at 0.45 V common mode, and the body effect with its body on vss keeps the pair saturated at 1.25 V. The StrongARM behind it has a gain of about 5.5 in front, so its own offset and trim step shrink by that factor. The minimum-size latch devices still moved one mismatch sample by 1.7 mV through that gain, so they were made 2/0.5 um.

# bias: preset divider drew most of the bias power

The first preset divider used res_high_po at w=1.41 with 110 um of length in all, about 23 kOhm, which drew 77 uA from the supply, twice the rest of the block (schematic, tt, bias bench). It is now w=0.69 with 228 um in all, 108 kOhm and 17 uA. Its 27 kOhm source resistance still settles the 57 pF preset load within a few microseconds.

# meas: strong phase modulation biases the least-squares frequency

The first phase-modulation test put 20 ps of 50 MHz modulation on a clock at +3 ppm and expected lock_ppm within 0.1 ppm. On a generated file ladmeas read 3.55 ppm in the 3.0 to 3.5 µs window with the modulation even about the window centre and 6.03 ppm with it odd, because the least-squares slope takes up as much as 12·a/(w·T²) of a sinusoidal modulation (3 ppm at 20 ps). The tool was kept as it is, since a first-to-last span takes up as much as 2·a/T, about 26 times more over 0.5 µs at 50 MHz, and the test now uses 2 ps, even about each window centre, where the bound is 0.3 ppm and ladmeas reads 3.055 and 3.006 ppm. A reference spur of −55 dBc on a 700 MHz clock is about 0.8 ps of modulation, which bounds the bias of a 0.5 µs lock window at about 0.12 ppm.

# pump: NMOS cascode bias left the cell sources in triode

The cascode gate ncas was first made by a w=1.5 l=1 diode, which put it at 0.75 V. The NMOS cell sources then sat at 0.10 V at code 16 and 0.08 V at code 31, below their saturation voltage, so the DN current depended on the cascode and the code steps were uneven (schematic, tt, operating point of the pump bench). The diode is now w=0.42 l=1, ncas is 0.90 V and the sources sit at 0.23 V (0.20 V at code 31), which still leaves the cascode saturated with out at 0.45 V.

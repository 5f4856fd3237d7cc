# pump: NMOS cascode bias left the cell sources in triode

The cascode gate ncas was first made by a w=1.5 l=1 diode, which put it at 0.75 V. The NMOS cell sources then sat at 0.10 V at code 16 and 0.08 V at code 31, below their saturation voltage, so the DN current depended on the cascode and the code steps were uneven (schematic, tt, operating point of the pump bench). The diode was made w=0.42 l=1, which put ncas at 0.90 V and the sources at 0.23 V. When the cascodes were later narrowed from w=8 to w=2 to cut the capacitance on the DN switch node, the sources fell to 0.08 to 0.19 V again, and the diode is now w=0.42 l=1.5: ncas is 0.97 V at tt, and the sources sit at 0.17 to 0.21 V at tt, 0.22 to 0.29 V at ss and 0.12 to 0.16 V at ff over codes 16 and 31, with the DN current flat within 0.7% from 0.45 to 1.25 V.

# pump: no room for a cascode on the UP cells

A cascode under the UP cells would keep their 60 fF off the switch node. With out at 1.25 V and a 1.71 V supply the cell, the cascode and the switch share 0.46 V. The cells (w=4 l=4) need about 0.25 V at code 31, and the switch drops 0.09 V there, so the cascode was left in triode and the UP current fell by 4.4% at ss and code 31, and by 5% at tt and code 16 with the cascode gate set higher (pump bench operating points). The UP cells stay without a cascode, and the dummy DN on dump (pump-dump-feedforward.md) handles their charge instead.

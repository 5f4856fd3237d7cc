# sense: kickback above 5 fC

The PMOS input pair of 4/0.5 um drew 7.0 fC from each input while the clock was high, mostly channel charge taken up as the tail rose. A dummy device of the same size on each input, with its source and drain on the inverted clock, now returns that charge and brought the figure to 1.7 fC. Doubling the input devices to lower the offset spread raised it again to 5.6 fC. The pair was set at 6/0.5 um (3 um2), which measures 3.3 fC at tt and keeps enough current to decide at 1.25 V common mode at ss.

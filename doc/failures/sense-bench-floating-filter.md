# sense: floating filter settled far from vpre in the bench

With the preset open, vctrl and vc1 have no path to vpre other than the open preset switches. The bench's operating point therefore settled where the switch leakage balanced the junction leakage to vss, at about 0.12 V instead of the 0.45, 0.85 and 1.25 V asked for, and the first offsets and mismatch samples were all taken there. In the chip the trim starts a few microseconds after the preset opens, when the filter is still at vpre. The bench now holds each node to vpre through 100 MOhm, whose time constant with C2 (0.35 ms) is far longer than a trial, and the operating point lands within 0.3 mV of vpre at 27 C and within 15 mV at 125 C.

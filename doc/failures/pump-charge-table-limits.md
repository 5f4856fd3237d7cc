# pump: pulse charge outside 1% at the ends of the control range

The pump bench's charge table (schematic, tt, ss, ff and by hand at ss -40 C and ff 125 C 1.71 V) meets 1% of Icp times the lead only near mid-range. Two cases remain open.

At 0.45 V with a long lead the error reaches -7.2% at tt, -7.3% at ss and -11% at ff (code 31, 7 ns). The lead itself takes out down by Icp times the lead over C2, 190 mV at tt and 240 mV at ff, to 0.26 and 0.21 V, where the DN cells run out of compliance. This is a limit of a 7 ns lead at code 31 with vctrl at the bottom of its range, not of the dump node.

At 1.25 V with a 0.5 ns lead the error is +1.7 to +3.7% at every corner and code, and it falls below 1% by a 2 ns lead. It grows as the dummy DN grows (+4.5% with 1.4 Icp, +3.4% with 1.3 Icp at ss), so dump still runs ahead of out in the first nanosecond of a lead there. Its cause is not settled yet.

# dac: a code change disturbed the array bias for tens of nanoseconds

Groups were first switched off by a PMOS switch in the source of each unit. Turning a group on lifted its unit sources by about a volt, and the charge through their gate capacitance moved the shared gate tb, which recovers through the 10-unit diode in tens of nanoseconds. A code step from 31 to 34 made 2.9 ns before the gate (two VCO periods at 700 MHz, the shortest case) delivered 34 fC instead of 73 fC (schematic, tt, transient of the dac bench deck). Every unit now runs all the time, and a group that is not selected stays on dump, so a code change only decides which steering pairs move at the gate. The same step now delivers within 0.1% of the steady charge, and so does 63 to 64. Because codes stop at 67, group 6 is 32 units and borrows group 5, which keeps the array at 95 units and the DAC near 210 uA at pump code 16.

# dac: small units left the INL near its limit under mismatch

The array units were first w=4 l=4, the pump's PMOS cell, at about 1.1 uA each (pump code 11). Without mismatch the INL over codes 1 to 67 was 0.0002 LSB, but ten fixed-seed mismatch samples of the code sweep gave 0.07 to 0.24 LSB (schematic, tt, kit mismatch models), so a run of 30 samples would likely pass 0.25 LSB. The units and the tb diode are now w=8 l=8, the same W/L on four times the area, which halves the spread of each group's current. The 30 fixed-seed samples of the dac bench now give 0.03 to 0.13 LSB. The trim leg keeps the pump's cell, because its mismatch moves only the gain.

# pump: references pulled to the supply while en was low

While en was low the pump cut its input current and pulled pc and dacref to vdd, so that no current reached out. After each enable DN returned in about 0.3 µs and UP and the DAC in about 0.6 µs, because dacref carries some 15 pF of mirror gates (pump and DAC) and recharges through one diode. The references now stay biased whenever the bias is up, and en gates only the steering switches: a NAND or NOR beside each switch sends both currents to dump while en is low. In the pump bench's enable run (schematic, tt) UP, DN and the DAC load current are within 1% of their final values 1.2, 2.1 and 0.3 ns after en rises.

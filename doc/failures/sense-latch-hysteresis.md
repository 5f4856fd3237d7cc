# sense: 10 mV hysteresis from the SR latch load

With the NAND latch connected straight to the StrongARM outputs, a slow input ramp switched q at +10.7 mV going up and at -10.7 mV going down. The input capacitance of a NAND gate depends on the state of its other input, so the two output nodes carried different loads after every decision. An equal inverter now sits between each output node and the latch, and both inverters present the same load in precharge, which removed the hysteresis (0.3 mV in the same ramp).

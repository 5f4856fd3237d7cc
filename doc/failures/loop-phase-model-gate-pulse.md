# Loop: the phase model's DAC gate pulsed at each load of its target

The settling deck's phase model of the ring, divider and dacgate times its divider edge, gate and load from the time since the VCO period of the next divider edge began. That period comes from the target bits that the modulator's Verilator model writes at each load, four VCO periods after the divider edge, through bridges that ramp every bit over the same 20 ps. While the bits ramp, the time since the target period began sweeps back from four periods to about minus nine, and on the way it crosses the gate's window. The gate then pulsed to full supply for about 1.2 ps at every load. The VCO-rate dacgate of the accept run makes no such pulse.

## Fix

The phase model holds the gate low while any of the target's five low bits lies between its levels. Every load adds a modulus of 6 to 16 to the target, so at least one of those bits moves. The gate is unchanged at every other time.

## Runs

The composed settling deck of the loop bench at tt (LOOP_MODE=settle, schematic charge path), cut to 0.4 µs and run by ngspice alone, gave these counts of gate pulses narrower than half a VCO period (`ladmeas pulses`).

| Phase model | Gate pulses | Short pulses | Narrowest | Divider edges | Analysis CPU |
|---|---|---|---|---|---|
| before the fix | 24 | 5 | 1.30 ps | 19 | 134 s |
| gate held while the target moves | 19 | 0 | 1.35 ns | 19 | 132 s |

Only the saved time points can show a pulse this short, so about a quarter of the loads show one before the fix. The whole 5 µs settling run with the fix gave 249 gate pulses for 249 divider edges and none short. The loop bench prints the count as loop.gate_short_pulses, and the project row loop_gate_pulses holds it at 0.

# Loop: the transistor cycles run did not start in lock

The ten-cycle run on transistors starts cold, with vctrl and vc1 preset to the lock voltage that the ring fit gives. The first version left the DAC and the pump's UP current off for its whole length: dacref carries about 13 pF of DAC gates and a hold capacitor, fed by Icp/2, so it needs about 0.6 us to settle after the pump is enabled, and turning the DAC on or off changed no figure of the run. The run now also presets nb, pb and dacref from an operating point of the bias, pump and DAC (the bias deck of the loop bench).

Two causes remain, seen in a standalone cycles run at tt. The ring's own bias settles over about 200 ns after a cold start, so it runs 2 to 6% slow in the first cycles, and the divider lags instead of leading by (34/32) periods. vctrl also sits about 17 mV below vc1 through those cycles, which is a net current of about 1.8 uA out of vctrl that the blocks' own benches do not show. The ten cycles therefore show the divider's counts and the sign of a correction, but not lock, and the power they give is that of a ring short of its final frequency. Starting the reference after the ring has settled needs the pump held off meanwhile, which the core cannot do apart from the ring (both use en), or a run long enough to lock. Both are open.

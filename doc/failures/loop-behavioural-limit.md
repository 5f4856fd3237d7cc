# Behavioural pump gave no current

The first behavioural loop ran 4 us without moving vctrl: the frequency sat at the band centre and the divider wandered freely against the reference. The pump and DAC models clipped their switch drive with `limit(x, 0, 1)` inside a B-source current expression, and ngspice 45 evaluated that term as zero without a warning. The models now clip with `min(max(x, 0), 1)`, and a four-line pump deck showed 29 mV of rise on 3.5 pF from one 2 ns UP pulse, as 50 uA predicts.

# Loop: the phase model's divider edges fell between time steps

The first settling run with the phase model of the ring, divider and dacgate ran without a step cap and did not lock: after 4 µs its frequency was 7 to 10% low. Its divider edges fell up to 0.15 VCO periods away from the phase at which the model makes them. ngspice took steps of 0.3 to 0.5 ns straight over each edge of the model's sources, because the kit transistors that those edges drive hold charges below chgtol, so truncation error never rejects such a step. A 1 pF capacitor on a behavioural tone did not hold the step either, and pulse sources that put breakpoints every 40 ps near each reference edge cost more CPU than a plain cap, since ngspice restarts with a small step after every breakpoint.

The settling run now caps the step at 50 ps. Over ten divider edges the phase at each edge then stays within 0.003 VCO periods (about 4 ps) of its mean, against 0.0008 at 25 ps and 0.009 at 100 ps.

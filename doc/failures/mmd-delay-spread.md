# Divider: clock-to-div delay spread was the bench's time step

The mmd bench gave a clock-to-div delay of 391 to 428 ps at tt, a spread of about 35 ps from edge to edge with no pattern by modulus, against the 5 ps of modulus-dependent delay that the fractional spur budget allows.

## Cause

The deck's transient had no step cap beyond its 100 ps print step, so ngspice took steps of up to 100 ps between the clock edges, and the measurements interpolate the div crossing between time points. The spread was that interpolation, not the divider.

## Fix

The deck caps the step at 20 ps. The same bench at tt then gives 389.1 to 389.2 ps over all 43 div edges, with mmd_pairs and mmd_bypass still met, in 382 s of CPU against 455 s for the earlier run at a higher machine load (`signoff sim signoff/ladfrac.toml mmd --corner tt -j 1`, run on a copy of the checkout with only this change).

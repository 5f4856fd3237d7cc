# Model bench: the DAC sweep took most of the characterisation time

The first model bench at tt spent 221 to 482 s of CPU in model_charge.sp, more than the ring's 48 tuning points. Every operating point of the pump and DAC, and every point of a 67-code DC sweep, fell back to dynamic gmin stepping at about 3 to 4 s a point, so the time followed the point count. Raising the Newton limits (itl1=400, itl2=200) let most points of the netlist of that hour converge directly (69 s), but the pump and DAC under redesign later needed gmin stepping again. The pulse transients of the pump at two codes were dropped as well, since the model takes the DN and UP currents from their difference anyway. The DAC is now measured at 18 codes (the ends, both sides of the carries at 32 and 64, and codes spread between), and the model interpolates its INL between them.

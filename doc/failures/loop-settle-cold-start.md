# Loop: the settling run's cold start stopped with a time step too small

After the bias gained its preset levels and the pump its new reference, the settling run, which started cold with the supply ramping from 0 under uic, stopped at 14.2 ns with a time step too small, after about 9 minutes of CPU at tt. The bias was still starting then, before the ring and the pump were enabled.

## Fix

The settling run now starts like the runs in lock. The supply is at its value from t = 0, vctrl and vc1 are preset to the lock voltage of word A and the model's phase to zero, and an operating point sets every other node. The phase error comes from the reference, placed 5 ns later than lock puts it.

The first run of that start preset the model's phase as v(xring.ph), which names no node, since ph is a port of the phase model and lives at the top. ngspice ignored the line with a warning, the phase node floated in the operating point, and after 11 minutes of CPU the operating point had still not converged. The preset is now v(ph), and the operating point takes 20 s.

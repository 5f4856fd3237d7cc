# meas: ripple test leaked the 50 MHz tone into the 100 MHz coefficient

The second ripple test asked for the 100 MHz coefficient of a control voltage that also carries 2.5 mV at 50 MHz, over the same 0.4997 µs window as the first. ladmeas cut that window to 49 periods of 10 ns, which is 24.5 periods of the 50 MHz tone, so the tone was no longer orthogonal to the kernel and ripple_mv read 1.0224 against 1.0 mV. The test window now ends at 0.5808 µs, which is cut to 48 periods, and the test reads 0.9999 mV. A tone in the signal stays out of the coefficient only when the cut window holds a whole number of its periods too, so the ripple of the loop is taken at the reference period of 20 ns, whose harmonics all qualify.

# Logic bench: sign(s)·e taken with e from the DAC code

The logic bench measured the model's mean of sign(s)·e with e read back from the DAC code as (34 − code)/32. The code is 34 − 32·e plus the difference of two residues of the requantizer, and that difference is correlated with the sense bit. At 686 MHz with the DAC unit at x1.10 the mean read from the codes was −0.0106 at trim 26 (logic bench) where the logic's own product of its sense bit and error averaged −0.0061 (a scratch run that read the logic's registers through Verilator), and at 385 MHz with x0.88 it was +0.0123 against +0.0141 at trim 58. The bench's equilibrium was therefore about 0.1 to 0.3 of a code off the one the logic seeks. That was small against the former check of one code, but the hold band's check judges the mean at the held code against ±0.0195, and the word at 686 MHz (N = 13, F = 13, x1.10) read −0.0195 there.

## Fix

The bench rebuilds the logic's own e from the moduli. At each divider edge e moves by the new modulus less N + (2F + 1)/2^17, so the running sum of that differs from e by a constant, and the codes give the constant because their difference from e telescopes to one residue. The pair is the sense bit of a pulse with the error of the same pulse, as in the logic. In the scratch run the rebuilt mean agreed with the logic's own within 0.00001 at trims 57, 58 and 59 (385 MHz, x0.88). With the rebuilt e the word at 686 MHz reads −0.0159 at its held trim.

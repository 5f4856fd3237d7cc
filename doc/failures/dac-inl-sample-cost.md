# dac: each INL mismatch sample ran the whole dac deck

The row dac_inl_mismatch ran the dac bench 30 times with fixed-seed mismatch. A sample needs only the operating point and the eight-point group sweep, but each one still set up the second bias, the second pump, the gated DAC, the third DAC of the enable steps, the PFD, the dacgate, the kit buffers and the filter. One sample took 130 s of CPU at tt (tt_sample_1 of `signoff sim signoff/ladfrac.toml dac --corner tt --samples 2`, timed with /usr/bin/time on its run.sp with the same .spiceinit, schematic), about an hour of CPU for the 30.

The code sweep now has a deck of its own, the dacinl bench. It holds the DAC under test with the bias, the pump at code 11 for dacref, the code and trim words through kit buffers and the same wire loads, and nothing else. The word sources and the sweep with its INL and DNL lines are shared with the dac bench through two include files, so both decks measure in the same way. At tt without mismatch both benches give 1129.07 nA a unit and INL and DNL below 10⁻⁹ LSB (`signoff sim signoff/ladfrac.toml dac --corner tt --samples 0` and the same for dacinl, schematic). One sample now takes 17.5 s of CPU (tt_sample_1 of the dacinl bench, timed the same way), of which about 1.5 s is set-up and 15.8 s the sweep.

Every point of the sweep falls back to dynamic gmin stepping, 8792 Newton iterations in all. Raising itl2 to 200 and 1000 without noopiter let no point converge directly and took 25.6 and 97.2 s, and dropping noopiter alone took 19.8 s (scratch runs of the same sample), so the deck keeps noopiter.

A sample draws its mismatch in instance order, so the samples of the dacinl bench are other draws from the same spread than those of the dac bench. Over 30 samples at tt the INL is 0.019 to 0.130 LSB against 0.25 (`signoff sim signoff/ladfrac.toml dacinl --corner tt --samples 30`, schematic). With one unit taken out of group 5 in a copy of the nominal run, the deck gives 0.54 LSB of INL and 1.00 LSB of DNL, so the row fails on a carry error.

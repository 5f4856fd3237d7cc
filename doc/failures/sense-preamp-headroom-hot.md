# sense: preamplifier pair in triode at 1.25 V, ff, 125 C

At the ff crossing (125 C, 1.71 V) the native pair's gate-source voltage falls to about 0.08 V, so at 1.25 V common mode its sources sat at 1.17 V while the 15 kOhm loads held its drains at 1.24 V. The pair ran in triode with 0.07 V across it, the preamplifier gain fell from 5.5 to 1.6, and the trim step at that common mode grew to several times its value elsewhere. The search still ended one code from the threshold, which there left 0.95 mV of offset.

The tail now carries 31 uA instead of 46 uA and the loads are 18 kOhm, so the drains sit 0.09 V higher at nearly the same gain, and the pair keeps 0.13 V across it at that corner (gain 4.1). The MIM loads in the StrongARM went from 60 to 66 fF to hold the trim step.

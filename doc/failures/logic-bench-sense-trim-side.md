# logic bench: LMS stopped short with the sense offset left by the start-up trim

The first logic bench run took the sense threshold at code 16 as the bisection figure of the sense bench (1.33 mV). The start-up search keeps each trim bit while q is mostly low, so it ends on the highest code whose threshold is not below zero. In the model that is code 16, which leaves the whole 1.33 mV, a dead zone of about 12% of DAC gain at 686 MHz and 7% at 385 MHz (o/(0.78·Icp·Tvco/C2)). With the DAC unit 10% weak or 8% strong the LMS stopped 5 to 11% short of the cancelling gain or did not move at all (model, logic bench, nine checks missed).

The sense bench's own start-up search ends on code 17, with the offset there within 0.1 mV of zero, so the bench's parameter file now places the threshold at code 16 one step plus 0.01 mV up (1.45 mV), which reproduces that result. The LMS then settles within the expected bias in every band. The search can leave up to one whole trim step (1.44 mV) on one side, so the residual offset stays below 0.3 mV only where the flip lies close above a code; a finer trim step or a half-step shift of the trim ladder would bound it at every corner. The bench keeps a sense trim case that checks the search's end code at five offsets, the 1.33 mV figure among them.

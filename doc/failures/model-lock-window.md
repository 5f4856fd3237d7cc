# Model: no lock with a divider output one VCO period wide

The logic's lock window is the divider output itself, sampled at the rising reference edge, so the window is as wide as the divider holds div high. The mmd drives div from the first cell's modout, which stays high for one clk period, and the model bench measures exactly that at tt (model_divider.sp, div high for one period, rise 404 ps and fall 363 ps after their clk edges). In lock the divider edge leads the reference by (34/32 − e)·Tvco scaled by the DAC gain, which lies between about 0.06 and 2.1 VCO periods, so with a one-period window the reference edge falls outside it in about half of all cycles. Run with the characterised parameters, the model never declares lock from a cold start at 686 MHz: four misses in sixteen cycles end every run state after its 128-cycle blanking and start a new search, so the loop never settles and the LMS never runs.

With the tt parameters of the model bench and div held high for two periods instead, the model locks from a cold start, but the fraction sweep at N = 13 still loses lock at F = 49152, where the LMS has raised the DAC gain and with it the lead. With three periods every case of the bench locks and stays locked (diagnostic runs of ladmodel on the bench's parameter file with div_high_periods edited, not sign-off figures). The window must cover the whole lead, about 2.1·Tvco plus the delays, which needs either a divider output held high for two or more clk periods, with the dacgate's gate then ended by its own count rather than by the fall of div, or a separate window signal. The model takes the high time from the divider's characterisation, so the figures that need lock stay unmeasured until one of these is built.

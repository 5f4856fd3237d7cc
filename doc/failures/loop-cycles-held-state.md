# Loop: the cycles runs doubled in CPU time with the window sampler

The two cycles runs of the loop bench at ff took 920 and 909 s of CPU after the window sampler (four kit delay cells and a kit flop) was added to the top, against 426 and 422 s before. The held-state operating point ahead of them took 510 s.

## Cause

The cycles runs start from the divider run's state, held by .ic, with a .nodeset from the held-state operating point for every other node of the top. The nodeset left out the nets inside kit cells, and the divider run holds no window sampler, so the sampler's flop had neither an .ic nor a .nodeset. Its latch sent each run's operating point into gmin stepping.

A 20 ns cut of the early run at ff (`rusage all`) shows where the time went. With the sampler in the top the run took 608 s of CPU, of which 530 s were the operating point. With the sampler replaced by a wire it took 97 s, and the operating point took 22 iterations.

The operating point was slow for a second reason. ngspice applies each .ic again at every Newton iteration of the operating point, by a search over all nodes of the circuit. With the whole state of 875 nodes held this cost about 0.4 s an iteration, against about 10 ms an iteration in the transient, and the held-state operating point needed 1200 iterations of gmin stepping (491 s at ff). Neither a 1 TOhm shunt on every node nor a stand-in for the logic's co-simulation changed that figure. A .nodeset for the DAC, pump, bias and sense taken from a DAC comparison run did not avoid the gmin stepping either.

## Fix

The cycles runs' nodeset takes the nets inside kit cells as well. The same 20 ns cut then took 112 s of CPU, and its operating point took 22 iterations.

The held-state operating point holds by .ic only the nets that drive the analog blocks: the PFD's outputs, the gate, the code and the sampler's latch, with vctrl and vc1. The rest of the state is a .nodeset. At ff it took 102 s against 491 s, and each of the 216 nodes of the nodeset it gives lies within 10 mV of the nodeset found with the whole state held. The cycles runs still hold the whole state by .ic.

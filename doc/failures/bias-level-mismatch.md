# bias: preset level spread under mismatch, and a false operating point

The first bandgap of the preset levels used current sources of pfet_01v8 w=1 l=2 (two in parallel), an amplifier pair of 2 by 2 µm lvt devices, and res_xhigh_po resistors of 0.69 µm width. Over 16 fixed-seed mismatch samples at tt the search level spread from 0.811 to 0.909 V, a standard deviation of 4.1% (operating points of a scratch deck of the bias alone, schematic, mismatch on). Six samples lay outside 0.85 V ±5%. The current sources differed by up to 7% between the two branches of the bandgap, which moved the diodes' current ratio and the level with it.

The sources are now pfet_01v8 w=4 l=8, four in parallel for each branch at twice the current (4 µA), the amplifier loads the same device two in parallel, and the pair lvt w=4 l=4. The current sink of the level chain is four pump units, two in series twice, in place of one unit.

Widening the resistors to 1.41 µm to cut their mismatch brought out a fault of the res_xhigh_po model. At ss, 125 °C and 1.71 V with the low gain point selected, the operating point converged with gb at −25 kV and vgap at 1.62 V, and ngspice gave no warning. The model's voltage coefficient makes the body resistance negative at some kilovolts, so Newton can settle there. The bandgap now uses res_high_po, the filter's film, whose model has no voltage coefficient. Its lower sheet resistance takes twice the current, 4 µA a branch, for 1.3 mm of resistor at 0.69 µm width.

Over 30 fixed-seed samples at tt the search level now spreads from 0.838 to 0.870 V, a standard deviation of 0.91%, and the span of the gain points from 0.180 to 0.212 V (3.8%). Most of the span's spread comes from the pump reference's ncp diode, which sets the pump current too, so it cancels in the measured loop gain. The span over the current of a five-unit pump copy on ncp spreads by 1.7% (the same scratch deck).

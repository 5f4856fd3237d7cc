# mmd: latched length decode could stop the divider at power-up

The first form of the fourth-edge load latched the length decode (last1, use2, last2) beside the word, to take a gate out of the path to the fifth edge. In the dacgate bench, with the word tied to 6, the operating point left every latch low. The decode then said that the second cell was not the last one while the third cell was held switched out, so no cell ever ended a cycle, div never rose, and the latches never opened again. The gate bench found no gate pulse at 700 MHz.

The decode now follows the latches, as it did after the old register, so every latched word sets a chain that ends its cycle. A cycle-level model of the chain, started from 3000 random states of the cells and the word with the input at 6, reached modulus 6 every time. The one extra gate in the path to the fifth edge is covered by the half period of latch transparency.

A power-up word below 6 can still make the first two cycles after the first div edge short: at ss the chain counted 4 and then 2 periods before it settled. The mmd bench therefore leaves two start-up cycles unchecked.

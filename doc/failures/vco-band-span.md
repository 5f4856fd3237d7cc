# vco: sixteen binary bands could not span the corners

The first ring switched four binary capacitors of 1, 2, 4 and 8 units on each stage node, with a top step of 7.7% between the two fastest bands. Its band centres spanned a ratio of 2.14 at tt, while the ring's speed moves from about 0.76 of tt at ss to 1.30 at ff. The top band then stopped short of 700 MHz at ss and the bottom band above 350 MHz at ff, so band cover missed by 1.3% at ss and 11.1% at ff. A binary bank spreads its steps unevenly, and the span it reaches is only 1 + 15 times its top step.

Each stage node now carries 15 capacitors with geometric weights, switched as a thermometer code decoded from band[3:0] with kit cells. The weights fall by 1.075 from element 1 to element 15, so the centres step by 7.5 to 7.8% and span a ratio of 3.0 at tt.

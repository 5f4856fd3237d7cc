# dacgate: the gate pulse was 10% short of one VCO period

The first gate was div ANDed with the inverse of count1, the flop that samples div on the next clk edge. The dacgate testbench measured 1283 ps (0.90 periods) at 700 MHz. count1 switches one flop delay after the clk edge, while div falls a flop delay plus the divider's output buffer and its load after the same edge, so count1 ended every pulse about 150 ps early.

The pulse now starts and ends on div, which the divider holds high for one clk period. count1 reaches the gate through two buffers, so it arrives after the fall of div and only limits a div pulse that has been stretched. The testbench then measured 1356 ps (0.95 periods) at 700 MHz and 2783 ps (0.97 periods) at 350 MHz. The remaining 70 ps is not explained yet. Its likely source is the difference between the rising and falling delays of the divider output and the gate, and it has not been measured.

# dac: idle steering switches put 13% extra charge into out

The first array drove every out switch from one gate line and kept a group that was off on its steering pair anyway. All 127 out switches then toggled on every gate, and their channel charge and gate feedthrough reached out whatever the code. A 1.43 ns gate at code 34 delivered 13% more than code × Iunit × 1.43 ns (schematic, tt, dac bench). Each group now has its own NAND of gate and its code bit, so a group that is off stays parked on dump and its out switch never moves. The error fell to about −2.5%, and what remains scales with the code, which the trim absorbs.

# pfd: reset delay too short with a dlygate4sd1 cell

The first reset path used a nand2_1 and one dlygate4sd1_1. In the pfd testbench at tt the delay from the later flip-flop output to the falling reset was 207 ps, below the 0.3 ns floor, and a second dlygate4sd1_1 only reached 343 ps. The delay cell was changed to dlygate4sd3_1, whose long-channel stages give 456 ps at tt, 454 ps at ss and 325 ps at ff, so the whole corner spread sits inside 0.3 to 0.6 ns.

# Logic: clk to p took 1.8 ns under d_cosim

The wrapper first delayed its outputs by 600 ps in Verilog, and the first runs of tests/logic/cosim_check.sp measured 1826 ps from the clk edge to p1 at the buffer output. The d_cosim model adds its own output delay (parameter delay, 1 ns by default) after the Verilog delay.

The logic now runs in Verilator without timing, and the model card sets delay=600p, which stands for the logic's clock-to-output delay. The check measured 827 ps (600 ps of logic, the bridges and one sky130_fd_sc_hd__buf_2, schematic at tt). tests/logic/run_cosim.sh fails when the delay falls outside 600 to 1200 ps, which catches the default returning.

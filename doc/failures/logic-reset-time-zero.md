# Logic: reset held low from time zero left the outputs unknown

The first run of tests/logic/mash_tb.sv reported p as unknown for the whole of its first case. The reset variable was declared low, and a variable that starts low produces no negedge, so the asynchronous reset of ladfrac_mash never fired. A first version of the wrapper lost its reset in the same way, because its input copies were given initial values that hid the first input change.

The testbenches now start reset high and pulse it low. The wrapper copies its inputs with always_latch, which also runs at time zero, so the first input values are never missed. The cosim deck was also run once with rst_n held low from time zero to 4 ns, before the first clk edge, and all 200 decoded words still matched the reference.

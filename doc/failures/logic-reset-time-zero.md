# Logic: reset held low from time zero left the outputs unknown

The first run of tests/logic/mash_tb.sv reported p as unknown for the whole of its first case. The reset variable was declared low, and a variable that starts low produces no negedge, so the asynchronous reset of ladfrac_mash never fired. The Verilator model in the loop decks has the same property, since its flip-flops start at zero. The testbenches and the decks now start reset high and pulse it low before the first clock.

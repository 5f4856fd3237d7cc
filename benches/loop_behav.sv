// =============================================================================
// loop_behav.sv    modulator and behavioural divider for the settling deck
// =============================================================================

`timescale 1ps/1ps

// The behavioural divider shares one d_cosim model with the logic.
// din = {clk, rst_n, step} with clk the CMOS oscillator clock, and
// dout = {div, p[4:0], next[6:0]}.
module ladfrac_loop_behav (
    input  wire [2:0]  din,
    output wire [12:0] dout
);

    wire        div;
    wire [11:0] word;

    ladfrac_loop_logic logic_unit (
        .din  ({div, din[1:0]}),
        .dout (word)
    );

    mmd_b divider (
        .clk (din[2]),
        .p   (word[11:7]),
        .div (div)
    );

    assign dout = {div, word};

endmodule

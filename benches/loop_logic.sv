// =============================================================================
// loop_logic.sv    modulator with two fixed words for the loop deck
// =============================================================================

`timescale 1ps/1ps

// One input vector {clk, rst_n, step} and one output vector
// {p[4:0], next[6:0]} keep the d_cosim bit order fixed (first listed bit is
// the MSB) whichever simulator is linked.
module ladfrac_loop_logic (
    input  wire [2:0]  din,
    output wire [11:0] dout
);

    // -------------------------------------------------------------------------
    // Inputs
    // -------------------------------------------------------------------------

    // The decks bridge every input at one threshold, so no x reaches the
    // logic and one rising edge is one posedge.
    wire clk   = din[2];
    wire rst_n = din[1];
    wire step  = din[0];

    // -------------------------------------------------------------------------
    // Words
    // -------------------------------------------------------------------------

    localparam logic [3:0]  NINT_A = 4'd13;     // 686.0 MHz
    localparam logic [15:0] FRAC_A = 16'd47186;
    localparam logic [3:0]  NINT_B = 4'd13;     // 699.7 MHz
    localparam logic [15:0] FRAC_B = 16'd65169;

    // The word is taken at the clk edge, so B applies from the first edge
    // after step rises.
    wire [3:0]  nint = step ? NINT_B : NINT_A;
    wire [15:0] frac = step ? FRAC_B : FRAC_A;

    // -------------------------------------------------------------------------
    // Modulator
    // -------------------------------------------------------------------------

    logic [4:0] p;
    logic [6:0] next;

    ladfrac_mash #(.RESET_MODULUS(5'd13)) mash (
        .clk, .rst_n, .nint, .frac, .p, .next, .err()
    );

    // Until its first reset the logic shows the reset word and code, so that
    // a run started from an operating point sees them from the start.
    logic reset_seen = 1'b0;

    always @(negedge rst_n)
        reset_seen <= 1'b1;

    // The clock-to-output delay of the logic (600 ps, a kit flip-flop and its
    // output buffer at tt) is the d_cosim model's delay in the loop decks,
    // since Verilator runs without timing.
    assign dout = reset_seen ? {p, next} : {5'd13, 7'd34};

endmodule

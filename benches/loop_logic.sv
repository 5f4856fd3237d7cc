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

    // The bridge reports a level between its two thresholds as x, so one
    // rising edge arrives as 0, x, 1, which is two posedges. Each input keeps
    // its last known level instead, as a receiver with that hysteresis would.
    // always_latch also runs at time zero, which gives every level a value
    // before the first input event.
    wire  clk_in   = din[2];
    wire  rst_n_in = din[1];
    wire  step_in  = din[0];
    logic clk, rst_n, step;

    always_latch if (clk_in   === 1'b0 || clk_in   === 1'b1) clk   = clk_in;
    always_latch if (rst_n_in === 1'b0 || rst_n_in === 1'b1) rst_n = rst_n_in;
    always_latch if (step_in  === 1'b0 || step_in  === 1'b1) step  = step_in;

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

    // -------------------------------------------------------------------------
    // Clock-to-output delay
    // -------------------------------------------------------------------------

    // 600 ps stands for a kit flip-flop and its output buffer at tt, so the
    // analog side sees the word arrive when the silicon would present it.
    assign #600 dout = {p, next};

endmodule

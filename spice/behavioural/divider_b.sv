// =============================================================================
// divider_b.sv    VCO-rate divider and modulator for the settling deck
// =============================================================================

`timescale 1ps/1ps

// The modulus is taken three clock periods into each cycle, by which time
// the logic's word for the cycle has settled. div rises on the edge that
// ends the count and falls one clock period later, as the divider chain's
// does, so the dacgate's pulse ends on its fall. A word below 4 keeps the
// last modulus.
//
// The settling runs start with the ring's phase at zero, where the clock
// stands at mid-supply, and the bridge takes its first step up as an edge.
// The count therefore starts at -1, so the first divider edge comes on the
// thirteenth whole period as in the phase model.
module mmd_b (
    input  wire       clk,
    input  wire [4:0] p,
    output reg        div
);

    int count;
    int modulus;

    initial begin
        count   = -1;
        modulus = 13;
        div     = 1'b0;
    end

    always @(posedge clk) begin
        count = count + 1;
        if (count == 3 && p >= 5'd4)
            modulus = int'(p);
        if (count >= modulus) begin
            count = 0;
            div   = 1'b1;
        end else begin
            div   = 1'b0;
        end
    end

endmodule

// din = {clk, rst_n, step} and dout = {div, next[6:0]}. The logic is
// clocked by the divider's own edge, and its modulus word stays inside.
module ladfrac_loop_vco (
    input  wire [2:0] din,
    output wire [7:0] dout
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

    assign dout = {div, word[6:0]};

endmodule

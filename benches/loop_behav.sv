// =============================================================================
// loop_behav.sv    modulator and phase divider for the settling deck
// =============================================================================

`timescale 1ps/1ps

// din = {div, load, rst_n, step} and dout = {target[12:0], code[6:0]}. The
// deck's ring integrates its phase in VCO periods, and makes the divider edge
// where that phase reaches target plus the divider's delay, so this module
// sees two events a reference cycle and none at the VCO rate.
module ladfrac_loop_behav (
    input  wire [3:0]  din,
    output wire [19:0] dout
);

    wire        div   = din[3];
    wire        load  = din[2];
    wire [11:0] word;

    ladfrac_loop_logic logic_unit (
        .din  ({div, din[1:0]}),
        .dout (word)
    );

    // -------------------------------------------------------------------------
    // Phase of the next divider edge, and the DAC code
    // -------------------------------------------------------------------------

    // load comes on the fourth VCO edge after each divider edge. The modulus
    // word of the cycle then stands, so the next edge lies that many periods
    // on, and the code computed one cycle ahead goes to the DAC.
    logic [12:0] target;
    logic [6:0]  code;

    initial begin
        target = 13'd13;
        code   = 7'd0;
    end

    always @(posedge load) begin
        target <= target + {8'd0, word[11:7]};
        code   <= word[6:0];
    end

    assign dout = {target, code};

endmodule

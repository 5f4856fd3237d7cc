// =============================================================================
// ladfrac_mash.sv    MASH 1-1 modulus word and DAC code
// =============================================================================

`timescale 1ns/1ps

module ladfrac_mash #(
    parameter logic [4:0] RESET_MODULUS = 5'd10
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic        [3:0]  nint,
    input  logic        [15:0] frac,
    output logic        [4:0]  p,
    output logic        [6:0]  next,
    output logic signed [17:0] err
);

    // -------------------------------------------------------------------------
    // Accumulators
    // -------------------------------------------------------------------------

    logic [16:0] acc1, acc2;
    logic        carry2;
    logic [11:0] residue;

    logic [16:0] x;
    logic [17:0] sum1, sum2;
    logic        c1, c2;

    assign x    = {frac, 1'b1};
    assign sum1 = {1'b0, acc1} + {1'b0, x};
    assign c1   = sum1[17];
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[16:0]};
    assign c2   = sum2[17];

    // -------------------------------------------------------------------------
    // Modulus of the cycle that starts at this edge
    // -------------------------------------------------------------------------

    logic [4:0] modulus;

    assign modulus = {1'b0, nint} + {4'd0, c1} + {4'd0, c2} - {4'd0, carry2};

    // -------------------------------------------------------------------------
    // Running quantization error
    // -------------------------------------------------------------------------

    // e, the sum of (y - x/2^17) since reset, telescopes to carry2 - acc1/2^17,
    // which equals (acc2_previous - acc2)/2^17 and lies strictly inside (-1, 1).
    // After edge n it is the error of edge n+1 in VCO periods, late when positive.
    // err holds e in units of 2^-17.
    assign err = $signed({carry2, 17'd0}) - $signed({1'b0, acc1});

    // -------------------------------------------------------------------------
    // DAC code for the edge that ends this cycle
    // -------------------------------------------------------------------------

    // level is 34 - 32 e in units of 2^-12 plus the residue left by the last
    // truncation. Its top 7 bits are the code and its low 12 bits carry to the
    // next edge. It stays within 8193 to 274430, so 19 bits hold it unsigned.
    logic signed [17:0] err_new;
    logic        [18:0] level;

    assign err_new = $signed({c2, 17'd0}) - $signed({1'b0, sum1[16:0]});
    assign level   = 19'(34 * 4096) - 19'(err_new) + {7'd0, residue};

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1    <= '0;
            acc2    <= '0;
            carry2  <= 1'b0;
            residue <= '0;
            p       <= RESET_MODULUS;
            next    <= 7'd34;
        end else begin
            acc1    <= sum1[16:0];
            acc2    <= sum2[16:0];
            carry2  <= c2;
            residue <= level[11:0];
            p       <= modulus;
            next    <= level[18:12];
        end
    end

endmodule

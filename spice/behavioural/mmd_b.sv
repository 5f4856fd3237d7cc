// =============================================================================
// mmd_b.sv    behavioural multi-modulus divider for loop settling runs
// =============================================================================

`timescale 1ps/1ps

// The modulus is taken three clock periods into each cycle, the latest point
// at which a word from the logic (2 ns after the divider edge) is sure to
// have arrived at the fastest band. A word outside 6 to 16 (the logic before
// its reset) keeps the last modulus. The divider's delay is the d_cosim
// model's delay in the deck.
module mmd_b (
  input  wire       clk,
  input  wire [4:0] p,
  output reg        div
);
  int count;
  int modulus;

  initial begin
    count   = 0;
    modulus = 13;
    div     = 1'b0;
  end

  always @(posedge clk) begin
    count = count + 1;
    if (count == 3 && p >= 5'd6 && p <= 5'd16)
      modulus = int'(p);
    if (count >= modulus) begin
      count = 0;
      div   = 1'b1;
    end else if (count == modulus / 2) begin
      div   = 1'b0;
    end
  end
endmodule

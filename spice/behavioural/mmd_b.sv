// =============================================================================
// mmd_b.sv    behavioural multi-modulus divider for loop settling runs
// =============================================================================
`timescale 1ps/1ps

// The modulus is taken three clock periods into each cycle, which is the
// latest point at which a word from the logic (2 ns after the divider edge) is
// guaranteed to have arrived at the fastest band.
module mmd_b #(
  parameter int DELAY_PS = 150
) (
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
    if (count == 3)
      modulus = p;
    if (count >= modulus) begin
      count = 0;
      div <= #(DELAY_PS) 1'b1;
    end else if (count == modulus / 2) begin
      div <= #(DELAY_PS) 1'b0;
    end
  end
endmodule

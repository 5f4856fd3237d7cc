// =============================================================================
// loop_logic_tb.sv    reference run of the loop wrapper for cosim
// =============================================================================

`timescale 1ps/1ps

module loop_logic_tb;

    // Same schedule as the cosim deck: reset pulsed low from 1 to 4 ns,
    // rising clk edges at 10 ns + 20 ns (k - 1), step raised at 2000 ns,
    // outputs read 10 ns after each edge. The reset starts high because a
    // variable that starts low gives the flops no negedge at time zero.
    localparam int EDGES = 200;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        step  = 1'b0;
    logic [11:0] dout;

    ladfrac_loop_logic dut (.din({clk, rst_n, step}), .dout);

    initial begin
        #1000 rst_n = 1'b0;
        #3000 rst_n = 1'b1;
        #6000;
        for (int k = 1; k <= EDGES; k++) begin
            clk = 1'b1;
            #10000 clk = 1'b0;
            $display("cycle %0d p %0d next %0d", k, dout[11:7], dout[6:0]);
            if (k == 100) step = 1'b1;
            #10000;
        end
        $finish;
    end

endmodule

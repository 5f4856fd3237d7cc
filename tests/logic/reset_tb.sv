// =============================================================================
// reset_tb.sv    four-state reset check of the control logic
// =============================================================================

`timescale 1ns/1ps

module reset_tb;

    logic        ref_clk    = 1'b0;
    logic        div_clk    = 1'b0;
    logic        rst_n      = 1'b1;
    logic        psel       = 1'b0;
    logic        penable    = 1'b0;
    logic        pwrite     = 1'b0;
    logic [5:0]  paddr      = '0;
    logic [15:0] pwdata     = '0;
    logic        div_sample = 1'b0;
    logic        sense_q    = 1'b0;

    logic [15:0] prdata;
    logic        pready, pslverr;
    logic        pd, en, dacen, preset, lock, fail;
    logic [1:0]  vsel;
    logic [3:0]  band;
    logic [4:0]  icp, strim, p;
    logic [5:0]  trim;
    logic [6:0]  next;

    ladfrac_ctrl dut (.*);

    bit ring_on = 1'b0;

    always #10 ref_clk = !ref_clk;
    always #3.37 if (ring_on) div_clk = !div_clk;

    // -------------------------------------------------------------------------
    // Unknown output bits
    // -------------------------------------------------------------------------

    logic [63:0] outputs;
    int          unknown_bits = 0;
    int          samples      = 0;
    bit          watching     = 1'b0;

    assign outputs = {prdata, pready, pslverr, pd, en, dacen, preset, vsel, band,
                      icp, trim, strim, p, next, lock, fail};

    function automatic int count_unknown(input logic [63:0] value);
        int n = 0;
        for (int i = 0; i < 64; i++)
            if (value[i] === 1'bx || value[i] === 1'bz) n++;
        return n;
    endfunction

    always #0.5 if (watching) begin
        unknown_bits += count_unknown(outputs);
        samples++;
    end

    // -------------------------------------------------------------------------
    // Reset with known, then unknown inputs
    // -------------------------------------------------------------------------

    // The divider clock stands still until 1 us after the release, as at
    // power-up with the ring off, and runs from then on.
    // Reset starts high so that its fall is an edge. Once it is low the APB
    // address, data and strobes of an idle bus, the divider sample and the
    // sense bit go unknown, as nothing defines them while the bus is idle
    // and the ring and comparator are off.
    initial begin
        #5.3  rst_n = 1'b0;
        #0.7  watching = 1'b1;
        #200;
        paddr      = 'x;
        pwdata     = 'x;
        pwrite     = 1'bx;
        penable    = 1'bx;
        div_sample = 1'bx;
        sense_q    = 1'bx;
        #203.1 rst_n = 1'b1;
        #1000 ring_on = 1'b1;
        #3000;
        watching = 1'b0;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule

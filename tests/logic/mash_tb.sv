// =============================================================================
// mash_tb.sv    self-checking testbench of the MASH and DAC code
// =============================================================================

`timescale 1ns/1ps

module mash_tb;

    localparam int     SPAN          = 1 << 18;
    localparam int     WINDOW        = 1 << 17;
    localparam longint UNIT          = 1 << 17;
    localparam int     RESET_MODULUS = 10;

    logic               clk   = 1'b0;
    logic               rst_n = 1'b1;
    logic        [3:0]  nint  = 4'd10;
    logic        [15:0] frac  = 16'd0;
    logic        [4:0]  p;
    logic        [6:0]  next;
    logic signed [17:0] err;

    ladfrac_mash #(.RESET_MODULUS(5'(RESET_MODULUS))) dut (
        .clk, .rst_n, .nint, .frac, .p, .next, .err
    );

    int passed = 0;
    int failed = 0;

    task check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL  %s", what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Clock and reference model
    // -------------------------------------------------------------------------

    // running is the sum of (y 2^17 - x) since reset. The model requantizes
    // it with its own residue, so next is checked bit for bit every cycle.
    // Outputs are sampled 1 ns after the edge and compared again just before
    // the next edge, which catches any output moving between edges.
    int          n_now;
    longint      x_now, y, running, residue, level;
    int          code;
    int          unstable, model_errors;
    logic [29:0] sampled;
    bit          word_pending = 1'b0;
    logic [3:0]  nint_pending;
    logic [15:0] frac_pending;

    task restart();
        rst_n = 1'b0;
        #2 rst_n = 1'b1;
        #1;
        running      = 0;
        residue      = 0;
        unstable     = 0;
        model_errors = 0;
        sampled      = {p, next, err};
    endtask

    task cycle();
        if ({p, next, err} !== sampled) unstable++;
        clk = 1'b1;
        #0.5;
        if (word_pending) begin
            nint = nint_pending;
            frac = frac_pending;
            word_pending = 1'b0;
        end
        #0.5;
        sampled = {p, next, err};
        y       = longint'(p) - longint'(n_now);
        running = running + y * UNIT - x_now;
        level   = 34 * 4096 - running + residue;
        code    = int'(level >>> 12);
        residue = level & 4095;
        if (longint'(err) != running || int'(next) != code || y < -1 || y > 2)
            model_errors++;
        #1 clk = 1'b0;
        #1;
    endtask

    // -------------------------------------------------------------------------
    // One word over 2^18 cycles from reset
    // -------------------------------------------------------------------------

    byte y_history[SPAN];

    task run_word(input int n, input int f);
        int     p_low, p_high, range_errors, window_errors;
        longint y_low, y_high, y_sum, window_sum, next_sum, err_sum, mean_gap;
        string  tag;

        tag   = $sformatf("N=%0d F=%0d", n, f);
        nint  = 4'(n);
        frac  = 16'(f);
        n_now = n;
        x_now = 2 * longint'(f) + 1;
        restart();

        y_low = 9; y_high = -9; p_low = 99; p_high = -99;
        range_errors = 0; window_errors = 0;
        y_sum = 0; next_sum = 0; err_sum = 0;

        for (int k = 0; k < SPAN; k++) begin
            cycle();
            y_history[k] = byte'(y);
            y_sum += y;
            if (y < y_low) y_low = y;
            if (y > y_high) y_high = y;
            if (int'(p) < p_low) p_low = int'(p);
            if (int'(p) > p_high) p_high = int'(p);
            if (running <= -UNIT || running >= UNIT || next < 7'd1 || next > 7'd67)
                range_errors++;
            next_sum += longint'(next);
            err_sum  += longint'(err);

            if (k < WINDOW)
                window_sum = y_sum;
            else
                window_sum += y - longint'(y_history[k - WINDOW]);
            if (k >= WINDOW - 1 && (window_sum > x_now + 1 || window_sum < x_now - 1))
                window_errors++;
        end

        // 4096 mean(next) against 4096 (34 - 32 mean(e)), within 1
        mean_gap = 4096 * next_sum - 34 * 4096 * longint'(SPAN) + err_sum;

        check(y_sum == 2 * x_now,
              $sformatf("%s sum of y over 2^18 is %0d, not %0d", tag, y_sum, 2 * x_now));
        check(window_errors == 0,
              $sformatf("%s %0d windows of 2^17 off by more than 2^-17", tag, window_errors));
        check(model_errors == 0,
              $sformatf("%s e, next or y off the model in %0d cycles", tag, model_errors));
        check(range_errors == 0,
              $sformatf("%s e or next out of range in %0d cycles", tag, range_errors));
        check(mean_gap <= longint'(SPAN) && mean_gap >= -longint'(SPAN),
              $sformatf("%s mean of next off by %0d/2^30", tag, mean_gap));
        check(p_low >= 6 && p_high <= 16,
              $sformatf("%s p spans %0d to %0d", tag, p_low, p_high));
        check(unstable == 0,
              $sformatf("%s outputs moved between edges %0d times", tag, unstable));
        $display("%-16s y %0d to %0d, p %0d to %0d", tag, y_low, y_high, p_low, p_high);
    endtask

    // -------------------------------------------------------------------------
    // Word change and reset
    // -------------------------------------------------------------------------

    // The new word is set 0.5 ns after edge 2999 and must apply from edge 3000.
    task word_change();
        nint  = 4'd13;
        frac  = 16'd47186;
        n_now = 13;
        x_now = 2 * 47186 + 1;
        restart();
        for (int k = 0; k < 6000; k++) begin
            if (k == 2999) begin
                word_pending = 1'b1;
                nint_pending = 4'd12;
                frac_pending = 16'd65169;
            end
            if (k == 3000) begin
                n_now = 12;
                x_now = 2 * 65169 + 1;
            end
            cycle();
        end
        check(model_errors == 0,
              $sformatf("word change: %0d cycles off the model", model_errors));
        check(unstable == 0,
              $sformatf("word change: outputs moved between edges %0d times", unstable));
    endtask

    task reset_values();
        nint  = 4'd13;
        frac  = 16'd12345;
        n_now = 13;
        x_now = 2 * 12345 + 1;
        restart();
        repeat (77) cycle();
        #0.5 rst_n = 1'b0;
        #0.5;
        check(p === 5'(RESET_MODULUS) && next === 7'd34 && err === 18'sd0,
              $sformatf("asynchronous reset gives p=%0d next=%0d e=%0d", p, next, err));
        rst_n = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    // F = 0 and 65535 at N = 7 and 14 also give the extremes of p.
    initial begin
        run_word(7, 0);
        run_word(14, 0);
        run_word(7, 65535);
        run_word(14, 65535);
        run_word(10, 1);
        run_word(10, 32768);
        run_word(13, 47186);
        run_word(13, 65169);
        run_word(10, 12345);
        word_change();
        reset_values();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "logic test failed");
        $finish;
    end

endmodule

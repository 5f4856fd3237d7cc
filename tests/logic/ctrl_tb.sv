// =============================================================================
// ctrl_tb.sv    self-checking testbench of the control logic top
// =============================================================================

`timescale 1ns/1ps

module ctrl_tb;

    localparam real REF_MHZ    = 50.0;
    localparam real BAND_STEP  = 92.0 / 1024.0;
    localparam real RING_BASE  = 260.0;
    localparam int  STRIM_TRUE = 21;

    localparam logic [5:0] CTRL      = 6'h00;
    localparam logic [5:0] NINT      = 6'h01;
    localparam logic [5:0] FRAC      = 6'h02;
    localparam logic [5:0] STATUS    = 6'h03;
    localparam logic [5:0] OVERRIDE  = 6'h04;
    localparam logic [5:0] LMS_STEP  = 6'h05;
    localparam logic [5:0] FAIL      = 6'h06;
    localparam logic [5:0] ICP_BASE  = 6'h10;
    localparam logic [5:0] TRIM_BASE = 6'h20;

    localparam int S_GAIN   = 3;
    localparam int S_SEARCH = 4;
    localparam int S_RUN    = 5;

    localparam int PRESET_CYCLES = 25;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b1;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [5:0]  paddr   = '0;
    logic [15:0] pwdata  = '0;
    logic        div_clk = 1'b0;
    logic        sense_q = 1'b0;

    logic [15:0] prdata;
    logic        pready, pslverr;
    logic        pd, en, dacen, preset, lock, fail;
    logic [1:0]  vsel;
    logic [3:0]  band;
    logic [4:0]  icp, strim, p;
    logic [5:0]  trim;
    logic [6:0]  next;

    ladfrac_ctrl dut (.*, .div_sample(div_clk));

    always #10 ref_clk = !ref_clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL  %s", what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Behavioural ring
    // -------------------------------------------------------------------------

    // Band centres are geometric with the logic's nominal step and lie at
    // the search level, midway between the two gain points. The high gain
    // point raises the ring by gain_rise over the low one. Band 7's rise of
    // 0.1097 is a Kvco/f of 0.52 per volt about the mean of the two levels
    // over a 200 mV step.
    real ring_scale = 1.0;
    real gain_rise [16];

    function automatic real centre_mhz(input int b);
        return RING_BASE * ring_scale * ((1.0 + BAND_STEP) ** b);
    endfunction

    function automatic real ring_mhz(input int b, input logic [1:0] level);
        real low;
        low = centre_mhz(b) / (1.0 + gain_rise[b] / 2);
        if (level[1])
            return low * (1.0 + gain_rise[b]);
        if (level[0])
            return low;
        return centre_mhz(b);
    endfunction

    // -------------------------------------------------------------------------
    // Divider and loop
    // -------------------------------------------------------------------------

    // With the preset closed the ring runs free and the divider counts p.
    // In run the loop is taken as locked whenever the target lies within the
    // band's reach, the end bands reaching any word on their outer side, and
    // each divider edge then leads the reference edge by lead_ns. The
    // divider output stays high 2.1 VCO periods plus 1 ns.
    real target_mhz = 686.0;
    real lead_ns    = 1.2;
    bit  miss_next  = 1'b0;
    bit  slip_next  = 1'b0;
    bit  skip_next  = 1'b0;
    bit  div_held   = 1'b0;

    function automatic bit loop_locked();
        real ratio;
        ratio = target_mhz / centre_mhz(band);
        return dacen && !preset && ((ratio > 0.85 && ratio < 1.15) ||
                                    (band == 4'd15 && ratio >= 1.0) ||
                                    (band == 4'd0 && ratio <= 1.0));
    endfunction

    function automatic real free_mhz();
        real f;
        f = ring_mhz(band, vsel);
        if (dacen && !preset)
            f = target_mhz > f ? f * 1.15 : f * 0.85;
        return f;
    endfunction

    task automatic divider_pulse(input real vco_mhz);
        div_clk = 1'b1;
        #(2.1e3 / vco_mhz + 1.0);
        div_clk = 1'b0;
    endtask

    // The modulus that p holds 1 ns after an edge sets the cycle that the
    // edge starts.
    initial begin
        real vco_mhz;
        forever begin
            if (en && !loop_locked() && !div_held) begin
                vco_mhz = free_mhz();
                fork divider_pulse(vco_mhz); join_none
                #1;
                #(p * 1.0e3 / vco_mhz - 1.0);
            end else begin
                #1;
            end
        end
    end

    always @(negedge ref_clk) if (en && loop_locked()) begin
        real lead;
        lead = miss_next ? 8.0 : lead_ns;
        miss_next = 1'b0;
        if (skip_next)
            skip_next = 1'b0;
        else
            fork
                begin
                    #(10.0 - lead);
                    if (loop_locked()) divider_pulse(target_mhz);
                end
            join_none
        if (slip_next) begin
            slip_next = 1'b0;
            fork begin #(16.0); divider_pulse(2000.0); end join_none
        end
    end

    // -------------------------------------------------------------------------
    // Count starts
    // -------------------------------------------------------------------------

    // A gain or search count takes count_start at the edge where it starts,
    // from edges synchronised two cycles earlier. That sample must come
    // PRESET_CYCLES after the last step of vsel or preset on the ports, and
    // after the last divider edge held back.
    realtime level_changed = 0, div_released = 0;
    real     preset_margin = 1.0e9, release_margin = 1.0e9;
    int      count_starts = 0, held_starts = 0;

    always @(vsel or preset) level_changed = $realtime;
    always @(negedge div_held) div_released = $realtime;

    always @(posedge ref_clk)
        if ((dut.state == 4'(S_GAIN) || dut.state == 4'(S_SEARCH)) && dut.phase == 2'd0 && dut.count_ready) begin
            count_starts++;
            if (div_held)
                held_starts++;
            if ($realtime - 40.0 - level_changed < preset_margin)
                preset_margin = $realtime - 40.0 - level_changed;
            if (div_released > 0 && $realtime - 40.0 - div_released < release_margin)
                release_margin = $realtime - 40.0 - div_released;
        end

    // -------------------------------------------------------------------------
    // Sense flop
    // -------------------------------------------------------------------------

    // In lock the residual charge of a cycle is (G - 1) times the code's
    // distance from its mean, G being the DAC gain with its trim. During the
    // sense trim the threshold falls with the code and crosses zero between
    // STRIM_TRUE and STRIM_TRUE + 1.
    int  seed      = 7;
    real dac_gain  = 1.1;
    real code_mean = 34.0;
    int  code_pending, code_last;

    always @(negedge div_clk) code_pending = next;

    always @(posedge div_clk) begin
        code_last = code_pending;
        code_mean = code_mean + (code_last - code_mean) / 256.0;
    end

    always @(negedge ref_clk) begin
        real residual;
        bit  q;
        residual = (dac_gain * (0.75 + trim / 128.0) - 1.0) * (code_last - code_mean);
        if (!en && !preset)
            q = int'(strim) > STRIM_TRUE;
        else if (residual != 0.0)
            q = residual > 0.0;
        else
            q = 1'($random(seed));
        #0.3 sense_q = q;
    end

    // -------------------------------------------------------------------------
    // Bus
    // -------------------------------------------------------------------------

    // The response is read 1 ns before the edge that ends the access.
    task automatic apb(input bit write, input logic [5:0] addr, input logic [15:0] data,
                       output logic [15:0] rdata, output bit err);
        @(posedge ref_clk); #1;
        psel = 1'b1; penable = 1'b0; pwrite = write; paddr = addr; pwdata = data;
        @(posedge ref_clk); #1;
        penable = 1'b1;
        #18;
        rdata = prdata;
        err   = pslverr;
        @(posedge ref_clk);
        #1;
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic write_reg(input logic [5:0] addr, input logic [15:0] data, output bit err);
        logic [15:0] unused;
        apb(1'b1, addr, data, unused, err);
    endtask

    task automatic read_reg(input logic [5:0] addr, output logic [15:0] data, output bit err);
        apb(1'b0, addr, 16'd0, data, err);
    endtask

    task automatic write_word(input int n, input int f, output bit err);
        bit e1;
        write_reg(NINT, 16'(n), e1);
        write_reg(FRAC, 16'(f), err);
        err = err || e1;
    endtask

    task automatic read_state(output int state);
        logic [15:0] data;
        bit          err;
        read_reg(STATUS, data, err);
        state = int'(data[11:8]);
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge ref_clk);
        #1;
    endtask

    // -------------------------------------------------------------------------
    // Expected band
    // -------------------------------------------------------------------------

    // Nearest centre, with the boundary between two bands at their mean.
    function automatic int nearest_band(input real f);
        int b = 0;
        for (int k = 0; k < 15; k++)
            if (f > 0.5 * (centre_mhz(k) + centre_mhz(k + 1))) b = k + 1;
        return b;
    endfunction

    function automatic real word_mhz(input int n, input int f);
        return (n + f / 65536.0) * REF_MHZ;
    endfunction

    task automatic wait_run(input int limit, output int waited);
        waited = 0;
        while (!(dacen && !preset) && waited < limit) begin
            @(posedge ref_clk);
            #1;
            waited++;
        end
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    task automatic bad_word(input int n, input int f);
        logic [15:0] data;
        bit          err;
        write_word(n, f, err);
        check(err, $sformatf("word N=%0d F=%0d answers pslverr", n, f));
        read_reg(STATUS, data, err);
        check(data[2], $sformatf("word N=%0d F=%0d sets word_error", n, f));
        read_reg(FRAC, data, err);
        check(data == 16'd47186, $sformatf("word N=%0d F=%0d ignored, FRAC %0d", n, f, data));
        read_reg(NINT, data, err);
        check(data == 16'd13, $sformatf("word N=%0d F=%0d ignored, NINT %0d", n, f, data));
    endtask

    task automatic registers();
        logic [15:0] data;
        bit          err, e2;
        int          wrong;

        read_reg(CTRL, data, err);
        check(!err && data == 16'h0000, $sformatf("CTRL after reset %h err %0d", data, err));
        read_reg(NINT, data, err);
        check(!err && data == 16'd10, $sformatf("NINT after reset %0d", data));
        read_reg(LMS_STEP, data, err);
        check(!err && data == 16'd6, $sformatf("LMS_STEP after reset %0d", data));

        wrong = 0;
        for (int a = 0; a < 64; a++) begin
            bit mapped;
            mapped = a <= 6 || (a >= 16 && a < 48);
            read_reg(6'(a), data, err);
            if (err == mapped) begin
                $display("read of address %02h answers pslverr %0d", a, err);
                wrong++;
            end
        end
        check(wrong == 0, "pslverr on reads of every unmapped address and none on mapped ones");
        write_reg(6'h07, 16'h1234, err);
        check(err, "write to unmapped 07 answers pslverr");
        write_reg(FAIL, 16'hFFFF, err);
        read_reg(FAIL, data, err);
        check(data == 16'h0000, "FAIL reads 0 after reset and after its write");
        write_reg(6'h3F, 16'h1234, err);
        check(err, "write to unmapped 3F answers pslverr");
        write_reg(STATUS, 16'h0001, err);
        check(err, "write to STATUS answers pslverr");
        read_reg(STATUS, data, err);
        check(!err && data[0] == 1'b0, "STATUS unchanged by its write");

        write_reg(ICP_BASE + 6'd5, 16'hFFF7, err);
        read_reg(ICP_BASE + 6'd5, data, err);
        check(!err && data == 16'h0017, $sformatf("ICP[5] reads %h", data));
        write_reg(TRIM_BASE + 6'd9, 16'hFFE5, err);
        read_reg(TRIM_BASE + 6'd9, data, err);
        check(!err && data == 16'h0025, $sformatf("TRIM[9] reads %h", data));
        write_reg(TRIM_BASE + 6'd9, 16'd32, err);
        write_reg(LMS_STEP, 16'h0007, err);
        read_reg(LMS_STEP, data, err);
        check(!err && data == 16'd7, "LMS_STEP reads back");
        wrong = 0;
        for (int step = 0; step < 16; step++) begin
            if (step == 5) step = 10;
            write_reg(LMS_STEP, 16'(step), err);
            read_reg(LMS_STEP, data, e2);
            if (!err || data != 16'd7) wrong++;
        end
        check(wrong == 0, $sformatf("LMS_STEP 0 to 4 and 10 to 15: %0d writes without pslverr or taken", wrong));
        write_reg(LMS_STEP, 16'h0009, err);
        read_reg(LMS_STEP, data, e2);
        check(!err && data == 16'd9, "LMS_STEP 9 accepted");
        write_reg(LMS_STEP, 16'h0005, err);
        read_reg(LMS_STEP, data, e2);
        check(!err && data == 16'd5, "LMS_STEP 5 accepted");

        // Words. NINT and FRAC read the word in use.
        write_reg(NINT, 16'd13, err);
        read_reg(NINT, data, err);
        check(data == 16'd10, $sformatf("NINT reads %0d before FRAC, 10 in use", data));
        write_reg(FRAC, 16'd47186, err);
        check(!err, "word 13 + 47186/2^16 accepted");
        read_reg(NINT, data, err);
        check(data == 16'd13, $sformatf("NINT reads %0d after FRAC", data));
        bad_word(6, 0);
        bad_word(14, 1);
        bad_word(15, 0);
        bad_word(0, 100);
        write_reg(FRAC, 16'd47186, err);
        read_reg(NINT, data, e2);
        check(!err && data == 16'd13, $sformatf("FRAC alone after a bad word commits N %0d, the N in use", data));
        write_word(14, 0, err);
        read_reg(STATUS, data, err);
        check(!data[2], "word 14 + 0 accepted and clears word_error");
        write_word(7, 0, err);
        check(!err, "word 7 + 0 accepted");
        write_word(13, 47186, err);
    endtask

    // Start-up from enable: sense trim, gain table, search and lock
    task automatic start_up();
        logic [15:0] data;
        bit          err;
        int          waited, state, lock_delay, wrong;
        real         icp_low, icp_high;

        target_mhz = word_mhz(13, 47186);
        write_reg(CTRL, 16'h0003, err);
        cycles(3);
        check(!pd && !en && preset, "bias step: pd low, ring off, preset closed");
        wait (!preset);
        check(!en && !dacen, "sense trim: preset open with pump and DAC off");
        wait (en);
        check(strim == 5'(STRIM_TRUE), $sformatf("sense trim ends at %0d, expected %0d", strim, STRIM_TRUE));

        wait_run(40000, waited);
        check(waited < 40000, "start-up reaches run");
        check(band == 4'(nearest_band(target_mhz)),
              $sformatf("search at %.1f MHz chose band %0d, expected %0d", target_mhz, band,
                        nearest_band(target_mhz)));

        lock_delay = 0;
        while (!lock && lock_delay < 200) begin
            @(posedge ref_clk);
            #1;
            lock_delay++;
        end
        check(lock_delay >= 99 && lock_delay <= 104,
              $sformatf("lock %0d cycles after the preset release, expected 99 to 104", lock_delay));

        // Gain table within one count either way of each measured count
        wrong = 0;
        for (int b = 0; b < 16; b++) begin
            real c_low, c_high;
            c_low  = 512.0 * ring_mhz(b, 2'b01) / (7 * REF_MHZ);
            c_high = 512.0 * ring_mhz(b, 2'b10) / (7 * REF_MHZ);
            icp_low  = 293.0 / 512.0 * (c_low + c_high - 2) / (c_high - c_low + 2);
            icp_high = 293.0 / 512.0 * (c_low + c_high + 2) / (c_high - c_low - 2);
            read_reg(ICP_BASE + 6'(b), data, err);
            $display("ICP[%0d] = %0d, expected %.2f to %.2f", b, data, icp_low, icp_high);
            if (!(data >= $floor(icp_low + 0.5) && data <= $floor(icp_high + 0.5)))
                wrong++;
        end
        check(wrong == 0, $sformatf("gain table: %0d codes outside their count tolerance", wrong));
        read_reg(ICP_BASE + 6'd7, data, err);
        check(data == 16'd11, $sformatf("ICP[7] = %0d at Kvco/f 0.52 per volt, expected 11", data));

        read_state(state);
        check(state == S_RUN, $sformatf("state %0d after lock", state));
    endtask

    // A word within the band clears lock at its commit and sets it again
    // after the settling time, or 64 cycles after a window miss, with the
    // LMS stopped until then.
    task automatic in_band_step(input int n, input int f, input int miss_at,
                                input int earliest, input int latest);
        bit         err;
        int         lock_delay;
        logic [5:0] trim_before;
        bit         trim_moved;
        write_word(n, f, err);
        target_mhz = word_mhz(n, f);
        #0.5;
        check(!lock, "lock cleared in the cycle of the commit");
        cycles(2);
        trim_before = trim;
        trim_moved  = 1'b0;
        lock_delay  = 2;
        while (!lock && lock_delay < 300 && dacen && !preset) begin
            if (lock_delay == miss_at) begin
                @(negedge ref_clk);
                #1 miss_next = 1'b1;
            end
            @(posedge ref_clk);
            #1;
            lock_delay++;
            if (!lock && trim != trim_before) trim_moved = 1'b1;
        end
        check(dacen && !preset, "in-band step keeps the preset open");
        check(!trim_moved, "trim held until lock returns");
        check(lock_delay >= earliest && lock_delay <= latest,
              $sformatf("lock %0d cycles after an in-band step, expected %0d to %0d",
                        lock_delay, earliest, latest));
    endtask

    task automatic lms_converge(input real gain, input string tag);
        logic [15:0] data;
        bit          err;
        real         expected;
        dac_gain = gain;
        expected = (1.0 / gain - 0.75) * 128.0;
        cycles(6000);
        read_reg(TRIM_BASE + 6'(band), data, err);
        check(trim >= $floor(expected) - 2 && trim <= $ceil(expected) + 2 && data == 16'(trim),
              $sformatf("%s: trim %0d (table %0d), expected %.1f", tag, trim, data, expected));
    endtask

    // An extra divider edge, or a missing one, between two falling
    // reference edges
    task automatic slip_in_lock(input bit extra);
        int state;
        check(lock, "locked before the slip");
        @(posedge ref_clk);
        if (extra) slip_next = 1'b1;
        else       skip_next = 1'b1;
        cycles(6);
        read_state(state);
        check(!lock && state == S_SEARCH,
              $sformatf("%s edge: lock %0d state %0d", extra ? "extra" : "missing", lock, state));
    endtask

    task automatic misses(input int count, input bit lost);
        int state;
        check(lock, "locked before the window misses");
        for (int k = 0; k < count; k++) begin
            @(negedge ref_clk);
            #1 miss_next = 1'b1;
            repeat (3) @(negedge ref_clk);
        end
        cycles(6);
        read_state(state);
        if (lost)
            check(!lock && state == S_SEARCH,
                  $sformatf("%0d misses in 16 cycles: lock %0d state %0d", count, lock, state));
        else
            check(lock && state == S_RUN,
                  $sformatf("%0d misses in 16 cycles: lock %0d state %0d", count, lock, state));
    endtask

    task automatic wait_lock(input int limit);
        int waited = 0;
        while (!lock && waited < limit) begin
            @(posedge ref_clk);
            #1;
            waited++;
        end
        check(lock, "lock regained");
    endtask

    // Slip and misses inside the 128 cycles after the preset release
    task automatic blanking();
        bit err;
        int waited, state;
        write_word(8, 0, err);
        target_mhz = word_mhz(8, 0);
        wait (preset);
        wait_run(2000, waited);
        cycles(20);
        slip_next = 1'b1;
        cycles(10);
        for (int k = 0; k < 6; k++) begin
            @(negedge ref_clk);
            #1 miss_next = 1'b1;
        end
        cycles(10);
        read_state(state);
        check(state == S_RUN, $sformatf("slip and misses within the hold-off keep run (state %0d)", state));
    endtask

    task automatic hop(input int n, input int f, input bit searched, input string tag,
                       input real scale = ring_scale);
        bit  err;
        int  waited, state, expected;
        logic [3:0] band_before;
        band_before = band;
        write_word(n, f, err);
        target_mhz = word_mhz(n, f);
        ring_scale = scale;
        cycles(4);
        read_state(state);
        if (!searched) begin
            check(state == S_RUN && band == band_before,
                  $sformatf("%s: kept band %0d (state %0d band %0d)", tag, band_before, state, band));
        end else begin
            check(state == S_SEARCH, $sformatf("%s: search started (state %0d)", tag, state));
            wait_run(1000, waited);
            expected = nearest_band(target_mhz);
            check(band == 4'(expected),
                  $sformatf("%s: band %0d at %.1f MHz, expected %0d", tag, band, target_mhz, expected));
        end
        wait_lock(400);
    endtask

    // A search whose divider stands still for 150 cycles from the commit:
    // no count may start before the divider runs again.
    task automatic held_divider_search();
        bit err;
        int waited, expected, starts;
        starts = count_starts;
        write_word(9, 0, err);
        target_mhz = word_mhz(9, 0);
        div_held = 1'b1;
        cycles(150);
        check(count_starts == starts, $sformatf("divider held: %0d counts started", count_starts - starts));
        div_held = 1'b0;
        wait_run(1000, waited);
        expected = nearest_band(target_mhz);
        check(band == 4'(expected) && waited >= 4 * 80,
              $sformatf("divider held: band %0d, expected %0d, search ended %0d cycles after the release",
                        band, expected, waited));
        wait_lock(400);
    endtask

    task automatic write_during_search();
        bit  err;
        int  waited, expected;
        write_word(7, 0, err);
        target_mhz = word_mhz(7, 0);
        cycles(150);
        write_word(11, 30000, err);
        target_mhz = word_mhz(11, 30000);
        wait_run(1000, waited);
        expected = nearest_band(target_mhz);
        check(waited >= 330 && band == 4'(expected),
              $sformatf("word during search: band %0d, expected %0d, search ended %0d cycles later",
                        band, expected, waited));
        wait_lock(400);
    endtask

    task automatic override();
        bit   err;
        int   state, waited;
        write_reg(OVERRIDE, 16'h0013, err);
        cycles(4);
        check(band == 4'd3, $sformatf("override sets band %0d", band));
        write_word(9, 0, err);
        cycles(4);
        read_state(state);
        check(state == S_RUN && band == 4'd3, $sformatf("override: word far off keeps band %0d state %0d", band, state));
        target_mhz = word_mhz(9, 0);
        write_reg(OVERRIDE, 16'h0003, err);
        cycles(4);
        read_state(state);
        check(state == S_SEARCH, $sformatf("override off starts a search (state %0d)", state));
        wait_run(1000, waited);
        check(band == 4'(nearest_band(target_mhz)), $sformatf("band %0d after override off", band));
        wait_lock(400);
    endtask

    task automatic bad_word_in_run();
        bit          err;
        int          state;
        logic [15:0] data;
        logic [3:0]  band_before;
        band_before = band;
        write_word(14, 1, err);
        #0.5;
        read_state(state);
        read_reg(FRAC, data, err);
        check(lock && state == S_RUN && band == band_before,
              $sformatf("bad word in run leaves lock %0d state %0d band %0d", lock, state, band));
    endtask

    // Fail comes 1024 updates after the accumulator passes a code beyond
    // the trim's range, which it reaches about two codes' crossing after the
    // code comes to 63. Fail holds that band's code alone, and a TRIM write
    // clears it.
    task automatic fail_at_end_stop();
        logic [15:0] data;
        bit          err;
        int          stop_cycles, crossing;
        logic [3:0]  failed;
        dac_gain = 0.7;
        wait (trim == 6'd62);
        crossing = 0;
        while (trim == 6'd62) begin
            @(posedge ref_clk);
            #1;
            crossing++;
        end
        check(trim == 6'd63, $sformatf("trim %0d after 62", trim));
        stop_cycles = 0;
        while (!fail && stop_cycles < 4000 && trim == 6'd63) begin
            @(posedge ref_clk);
            #1;
            stop_cycles++;
        end
        check(trim == 6'd63, $sformatf("trim %0d at the end stop", trim));
        check(fail && stop_cycles >= 1024 + crossing && stop_cycles <= 1024 + 3 * crossing + 10,
              $sformatf("fail %0d after %0d cycles at the end stop, expected %0d to %0d",
                        fail, stop_cycles, 1024 + crossing, 1024 + 3 * crossing + 10));
        failed = band;
        read_reg(STATUS, data, err);
        check(data[1], "STATUS.fail set");
        read_reg(FAIL, data, err);
        check(data == 16'(1 << failed), $sformatf("FAIL reads %h, band %0d alone", data, failed));
        dac_gain = 1.3;
        cycles(2000);
        check(trim == 6'd63 && fail, $sformatf("code held after fail: trim %0d", trim));

        // A TRIM write clears the band's fail, and the LMS runs from it
        write_reg(TRIM_BASE + 6'(failed), 16'd32, err);
        cycles(3);
        check(!fail && trim == 6'd32, $sformatf("TRIM write: fail %0d, trim %0d", fail, trim));
        read_reg(FAIL, data, err);
        check(data == 16'h0000, $sformatf("FAIL reads %h after the TRIM write", data));
        cycles(6000);
        check(!fail && trim != 6'd32, $sformatf("trim runs again from 32, now %0d", trim));

        write_reg(CTRL, 16'h0000, err);
        cycles(10);
        check(!fail && pd && !en && !dacen && preset && !lock,
              $sformatf("disable: fail %0d pd %0d en %0d dacen %0d preset %0d lock %0d",
                        fail, pd, en, dacen, preset, lock));
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        for (int b = 0; b < 16; b++)
            gain_rise[b] = 0.1097 * (0.72 + 0.04 * b);

        #5 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        cycles(5);

        registers();
        start_up();
        in_band_step(13, 60000, 50, 114, 122);
        in_band_step(13, 65169, -1, 99, 104);
        lms_converge(1.1, "DAC gain 1.1");
        lms_converge(0.9, "DAC gain 0.9");
        slip_in_lock(1'b1);
        wait_lock(2000);
        cycles(40);
        slip_in_lock(1'b0);
        wait_lock(2000);
        cycles(40);
        misses(3, 1'b0);
        cycles(20);
        misses(4, 1'b1);
        wait_lock(2000);
        hop(12, 20000, 1'b1, "hop 686 to 615 MHz");
        hop(12, 40000, 1'b0, "hop within 8%");
        hop(13, 47186, 1'b1, "back to 686 MHz");
        held_divider_search();
        write_during_search();
        blanking();
        wait_lock(400);
        override();
        bad_word_in_run();

        // Ring slower than nominal: the fastest band, never counted
        hop(13, 47186, 1'b1, "slow ring, 686 MHz in band 15", 0.62);
        hop(13, 65169, 1'b0, "slow ring, above the fastest band's centre");
        hop(11, 690, 1'b0, "slow ring, 6% below the fastest band's stored centre");
        hop(10, 35389, 1'b1, "slow ring, 10% below the fastest band's stored centre");

        // Ring faster than nominal: below the slowest band
        hop(7, 0, 1'b1, "fast ring, 350 MHz in band 0", 1.5);
        hop(7, 4000, 1'b0, "fast ring, below the slowest band's centre");

        hop(13, 47186, 1'b1, "back to 686 MHz", 1.0);
        fail_at_end_stop();

        check(count_starts > 60 && preset_margin >= PRESET_CYCLES * 20.0,
              $sformatf("%0d counts, the earliest %.1f ns after a preset step, %0d ns at least",
                        count_starts, preset_margin, PRESET_CYCLES * 20));
        check(held_starts == 0 && release_margin > 0.0,
              $sformatf("%0d counts while the divider was held, the first after it %.0f ns after its release",
                        held_starts, release_margin));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #20ms;
        $display("time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule

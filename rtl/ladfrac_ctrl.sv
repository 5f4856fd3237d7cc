// =============================================================================
// ladfrac_ctrl.sv    synthesiser control logic top
// =============================================================================

`timescale 1ns/1ps

module ladfrac_ctrl #(
    // Waits, in reference cycles
    parameter int           BIAS_CYCLES     = 500,     // ncp within 10% 5.5 us after a 1 us supply ramp (ss)
    parameter int           TRIM_SETTLE     = 16,      // ten time constants of R with C2 after the preset opens
    parameter int           PRESET_CYCLES   = 25,      // vpre within 1 mV 0.5 us after its largest step
    parameter int           SETTLE_CYCLES   = 100,     // 2 us, the loop's settling rows
    parameter int           BLANK_CYCLES    = 128,     // window misses while a 10% in-band step settles

    // Counts
    parameter int           SENSE_CYCLES    = 64,
    parameter int           GAIN_CYCLES     = 512,
    parameter int           GAIN_K_Q8       = 293,
    parameter int           SEARCH_CYCLES   = 80,
    parameter logic [159:0] BAND_STEPS_Q10  = {16{10'd78}},
    parameter int           LOCK_CYCLES     = 64,
    parameter int           ENDSTOP_UPDATES = 1024,
    parameter int           LMS_BASE_SHIFT  = 8
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        div_clk,
    input  logic        div_sample,
    input  logic        sense_q,

    output logic        pd,
    output logic        en,
    output logic        dacen,
    output logic        preset,
    output logic [1:0]  vsel,
    output logic [3:0]  band,
    output logic [4:0]  icp,
    output logic [5:0]  trim,
    output logic [4:0]  strim,
    output logic [4:0]  p,
    output logic [6:0]  next,
    output logic        lock,
    output logic        fail
);

    // -------------------------------------------------------------------------
    // Reset release
    // -------------------------------------------------------------------------

    logic [1:0] ref_reset_sync, div_reset_sync;
    logic       ref_rst_n, div_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) div_reset_sync <= 2'b00;
        else        div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];
    assign div_rst_n = div_reset_sync[1];

    // -------------------------------------------------------------------------
    // Register map
    // -------------------------------------------------------------------------

    localparam logic [5:0] ADDR_CTRL     = 6'h00;
    localparam logic [5:0] ADDR_NINT     = 6'h01;
    localparam logic [5:0] ADDR_FRAC     = 6'h02;
    localparam logic [5:0] ADDR_STATUS   = 6'h03;
    localparam logic [5:0] ADDR_OVERRIDE = 6'h04;
    localparam logic [5:0] ADDR_LMS_STEP = 6'h05;
    localparam logic [5:0] ADDR_FAIL     = 6'h06;

    // Each update is err >>> (LMS_BASE_SHIFT + step) with |err| below 2^17,
    // so a larger step would round every update to zero. Below step 5 the
    // offset's ripple reaches the hold margin at near-integer words, and the
    // code steps at the rate of their first tone.
    localparam logic [3:0] LMS_STEP_MIN = 4'd5;
    localparam logic [3:0] LMS_STEP_MAX = 4'(17 - LMS_BASE_SHIFT);

    logic        ctrl_enable, ctrl_lms_en;
    logic [3:0]  nint_reg;
    logic [3:0]  word_n;
    logic [15:0] word_f;
    logic        word_error;
    logic        override_on;
    logic [3:0]  override_band;
    logic [3:0]  lms_step;
    logic [4:0]  icp_table  [16];
    logic [5:0]  trim_table [16];
    logic [15:0] fail_bands;

    logic        access, write_access;
    logic [3:0]  table_index;
    logic        addr_icp, addr_trim, addr_mapped, addr_read_only;
    logic        word_good, word_commit, word_reject, step_reject;
    logic [3:0]  state;

    assign access         = psel && penable;
    assign write_access   = access && pwrite;
    assign table_index    = paddr[3:0];
    assign addr_icp       = paddr[5:4] == 2'b01;
    assign addr_trim      = paddr[5:4] == 2'b10;
    assign addr_mapped    = addr_icp || addr_trim || paddr <= ADDR_FAIL;
    assign addr_read_only = paddr == ADDR_STATUS || paddr == ADDR_FAIL;

    // Word and step checks
    assign word_good   = (nint_reg >= 4'd7 && nint_reg <= 4'd13) ||
                         (nint_reg == 4'd14 && pwdata == 16'd0);
    assign word_commit = write_access && paddr == ADDR_FRAC && word_good;
    assign word_reject = write_access && paddr == ADDR_FRAC && !word_good;
    assign step_reject = write_access && paddr == ADDR_LMS_STEP &&
                         (pwdata[3:0] < LMS_STEP_MIN || pwdata[3:0] > LMS_STEP_MAX);

    assign pready  = 1'b1;
    assign pslverr = access && (!addr_mapped || (pwrite && addr_read_only) || word_reject || step_reject);

    // Read data is forced low outside a selected transfer, so an unknown
    // address on an idle bus never reaches prdata. NINT and FRAC read the
    // word in use, not the N waiting for the next FRAC write.
    always_comb begin
        prdata = '0;
        if (psel) begin
            if (addr_icp)
                prdata = {11'd0, icp_table[table_index]};
            else if (addr_trim)
                prdata = {10'd0, trim_table[table_index]};
            else
                case (paddr)
                    ADDR_CTRL:     prdata = {14'd0, ctrl_lms_en, ctrl_enable};
                    ADDR_NINT:     prdata = {12'd0, word_n};
                    ADDR_FRAC:     prdata = word_f;
                    ADDR_STATUS:   prdata = {4'd0, state, band, 1'b0, word_error, fail, lock};
                    ADDR_OVERRIDE: prdata = {11'd0, override_on, override_band};
                    ADDR_LMS_STEP: prdata = {12'd0, lms_step};
                    ADDR_FAIL:     prdata = fail_bands;
                    default:       prdata = '0;
                endcase
        end
    end

    // Register writes. A rejected word leaves the word in use, and the N
    // for the next FRAC write returns to it.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ctrl_enable   <= 1'b0;
            ctrl_lms_en   <= 1'b0;
            nint_reg      <= 4'd10;
            word_n        <= 4'd10;
            word_f        <= 16'd0;
            word_error    <= 1'b0;
            override_on   <= 1'b0;
            override_band <= 4'd0;
            lms_step      <= 4'd6;
        end else begin
            if (write_access)
                case (paddr)
                    ADDR_CTRL:     {ctrl_lms_en, ctrl_enable} <= pwdata[1:0];
                    ADDR_NINT:     nint_reg <= pwdata[3:0];
                    ADDR_OVERRIDE: {override_on, override_band} <= pwdata[4:0];
                    ADDR_LMS_STEP: if (!step_reject) lms_step <= pwdata[3:0];
                    default:       ;
                endcase
            if (word_commit) begin
                word_n     <= nint_reg;
                word_f     <= pwdata;
                word_error <= 1'b0;
            end
            if (word_reject) begin
                nint_reg   <= word_n;
                word_error <= 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Divider edge count
    // -------------------------------------------------------------------------

    function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
        logic [11:0] binary;
        binary[11] = gray[11];
        for (int i = 10; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    logic [11:0] div_count, div_gray, div_count_next;

    assign div_count_next = div_count + 12'd1;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_count_next;
            div_gray  <= div_count_next ^ (div_count_next >> 1);
        end

    // Count at the rising reference edge
    logic [11:0] gray_rise1, gray_rise2, edges;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_rise1 <= '0;
            gray_rise2 <= '0;
        end else begin
            gray_rise1 <= div_gray;
            gray_rise2 <= gray_rise1;
        end

    assign edges = gray_to_binary(gray_rise2);

    // The slip count is sampled on the falling reference edge, where a locked
    // divider edge is about half a reference period away, so the count is
    // steady there and one edge per cycle is exact.
    logic [11:0] gray_fall1, gray_fall2, edges_fall, edges_fall_last;
    logic        slip_fall;

    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_fall1      <= '0;
            gray_fall2      <= '0;
            edges_fall_last <= '0;
            slip_fall       <= 1'b0;
        end else begin
            gray_fall1      <= div_gray;
            gray_fall2      <= gray_fall1;
            edges_fall_last <= edges_fall;
            slip_fall       <= edges_fall - edges_fall_last != 12'd1;
        end

    assign edges_fall = gray_to_binary(gray_fall2);

    // -------------------------------------------------------------------------
    // Reference-side samples
    // -------------------------------------------------------------------------

    logic       window_sample, in_window, slip_seen, sense_ref;
    logic       endstop_toggle, endstop_sync1, endstop_sync2, endstop_last;
    logic [3:0] endstop_band;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            window_sample <= 1'b0;
            in_window     <= 1'b0;
            slip_seen     <= 1'b0;
            sense_ref     <= 1'b0;
            endstop_sync1 <= 1'b0;
            endstop_sync2 <= 1'b0;
            endstop_last  <= 1'b0;
        end else begin
            window_sample <= div_sample;
            in_window     <= window_sample;
            slip_seen     <= slip_fall;
            sense_ref     <= sense_q;
            endstop_sync1 <= endstop_toggle;
            endstop_sync2 <= endstop_sync1;
            endstop_last  <= endstop_sync2;
        end

    // Fail of each band. endstop_band changes only with the toggle, more
    // than 1024 divider cycles apart, so it is steady when the toggle has
    // crossed. Disable clears every band, and a write to a band's TRIM
    // clears that band so that its trim runs again from the value written.
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            fail_bands <= '0;
        end else if (!ctrl_enable) begin
            fail_bands <= '0;
        end else begin
            if (endstop_sync2 != endstop_last)
                fail_bands[endstop_band] <= 1'b1;
            if (write_access && addr_trim)
                fail_bands[table_index] <= 1'b0;
        end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    localparam logic [3:0] S_OFF    = 4'd0;
    localparam logic [3:0] S_BIAS   = 4'd1;
    localparam logic [3:0] S_TRIM   = 4'd2;
    localparam logic [3:0] S_GAIN   = 4'd3;
    localparam logic [3:0] S_SEARCH = 4'd4;
    localparam logic [3:0] S_RUN    = 4'd5;

    localparam logic [1:0] PH_SETTLE = 2'd0;
    localparam logic [1:0] PH_COUNT  = 2'd1;
    localparam logic [1:0] PH_DIVIDE = 2'd2;

    // vsel and preset reach the bias a cycle after they are set, and the
    // edge count lags the divider by two synchroniser stages, so a count
    // started PRESET_WAIT cycles after a preset step counts only edges from
    // PRESET_CYCLES after the step on.
    localparam int PRESET_WAIT = PRESET_CYCLES + 2;

    // The sense kick dies out within 9 ns of a decision.
    localparam int TRIM_GUARD = 2;

    // The gain is counted at the smallest modulus, which gives the most
    // divider edges and so the finest count.
    localparam logic [3:0] GAIN_MODULUS = 4'd7;

    // Preset levels
    localparam logic [1:0] VSEL_SEARCH = 2'b00;
    localparam logic [1:0] VSEL_LOW    = 2'b01;
    localparam logic [1:0] VSEL_HIGH   = 2'b10;

    logic [1:0]  phase;
    logic [15:0] timer;
    logic [2:0]  bit_index;
    logic [3:0]  band_reg, search_result;
    logic [4:0]  strim_reg;
    logic [1:0]  vsel_reg;
    logic [3:0]  measure_n;
    logic [11:0] count_start, low_count, count;
    logic [6:0]  ones;
    logic [23:0] remainder, divisor;
    logic [4:0]  quotient;
    logic [15:0] centre [16];
    logic [15:0] centre_valid;

    logic        timer_done, setting_acked, count_ready;
    logic        search_start, run_restart, loss;
    logic        keep_band, override_write, override_request;
    logic        icp_write;
    logic [4:0]  icp_value;

    // A count starts once the divider domain has acknowledged the setting
    // word that carries its band and modulus, since the divider clock can
    // run at half the reference at the slowest band and corner.
    assign timer_done  = timer == 16'd0;
    assign count_ready = timer_done && setting_acked;
    assign count       = edges - count_start;

    // Measured centres are counts times the modulus, in units of fref/80.
    logic [15:0] count_centre;
    logic [9:0]  step_q10;
    logic        go_up;
    logic [3:0]  result_up;

    assign count_centre = count * 16'(measure_n);
    assign step_q10     = BAND_STEPS_Q10[band_reg * 10 +: 10];
    assign result_up    = search_result | (4'd1 << bit_index);

    // Nearest-centre step: the band lies below the target's nearest centre
    // when its centre sits below the target lowered by half a band step.
    assign go_up = {count_centre, 27'd0} <
                   43'(80 * {word_n, word_f}) * 43'(2048 - step_q10);

    // Band keeping for a new word
    logic [19:0] word_new;
    logic [15:0] centre_kept;
    logic [39:0] target_scaled, centre_scaled, distance;

    assign word_new      = {nint_reg, pwdata};
    assign centre_kept   = centre[band_reg];
    assign target_scaled = 40'(80 * word_new);
    assign centre_scaled = {8'd0, centre_kept, 16'd0};
    assign distance      = target_scaled > centre_scaled ? target_scaled - centre_scaled
                                                         : centre_scaled - target_scaled;
    assign keep_band = centre_valid[band_reg] &&
                       (25 * distance <= 2 * centre_scaled ||
                        (band_reg == 4'd0  && target_scaled <= centre_scaled) ||
                        (band_reg == 4'd15 && target_scaled >= centre_scaled));

    assign override_write   = write_access && paddr == ADDR_OVERRIDE;
    assign override_request = pwdata[4];

    // Pump code division
    assign icp_write = state == S_GAIN && phase == PH_DIVIDE &&
                       !(remainder >= divisor && quotient < 5'd31);
    assign icp_value = quotient == 5'd0 ? 5'd1 : quotient;

    // Search and restart requests in run
    always_comb begin
        search_start = 1'b0;
        run_restart  = 1'b0;
        if (state == S_SEARCH && word_commit)
            search_start = 1'b1;
        if (state == S_RUN) begin
            if (override_write)
                {search_start, run_restart} = override_request ? 2'b01 : 2'b10;
            else if (word_commit)
                {search_start, run_restart} = override_on || keep_band ? 2'b01 : 2'b10;
            else if (loss)
                {search_start, run_restart} = override_on ? 2'b01 : 2'b10;
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state         <= S_OFF;
            phase         <= PH_SETTLE;
            timer         <= '0;
            bit_index     <= '0;
            band_reg      <= 4'd7;
            search_result <= '0;
            strim_reg     <= 5'd16;
            vsel_reg      <= VSEL_SEARCH;
            measure_n     <= 4'd10;
            count_start   <= '0;
            low_count     <= '0;
            ones          <= '0;
            remainder     <= '0;
            divisor       <= '0;
            quotient      <= '0;
            centre_valid  <= '0;
            for (int b = 0; b < 16; b++)
                centre[b] <= '0;
        end else if (!ctrl_enable) begin
            state    <= S_OFF;
            vsel_reg <= VSEL_SEARCH;
        end else if (search_start) begin
            state         <= S_SEARCH;
            phase         <= PH_SETTLE;
            timer         <= 16'(PRESET_WAIT);
            bit_index     <= 3'd3;
            search_result <= '0;
            band_reg      <= 4'd7;
            vsel_reg      <= VSEL_SEARCH;
            measure_n     <= word_commit ? nint_reg : word_n;
        end else begin
            case (state)

                // Bias settle
                S_OFF: begin
                    state <= S_BIAS;
                    timer <= 16'(BIAS_CYCLES);
                end

                S_BIAS:
                    if (timer_done) begin
                        state     <= S_TRIM;
                        phase     <= PH_SETTLE;
                        timer     <= 16'(TRIM_SETTLE);
                        bit_index <= 3'd4;
                        strim_reg <= 5'd16;
                    end else begin
                        timer <= timer - 16'd1;
                    end

                // Sense trim, one bit a majority vote
                S_TRIM:
                    if (phase == PH_SETTLE) begin
                        if (timer_done) begin
                            phase <= PH_COUNT;
                            timer <= 16'(SENSE_CYCLES - 1);
                            ones  <= '0;
                        end else begin
                            timer <= timer - 16'd1;
                        end
                    end else if (!timer_done) begin
                        ones  <= ones + 7'(sense_ref);
                        timer <= timer - 16'd1;
                    end else begin
                        if (ones + 7'(sense_ref) > 7'(SENSE_CYCLES / 2))
                            strim_reg[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state     <= S_GAIN;
                            phase     <= PH_SETTLE;
                            timer     <= 16'(PRESET_WAIT);
                            band_reg  <= 4'd0;
                            vsel_reg  <= VSEL_LOW;
                            measure_n <= GAIN_MODULUS;
                        end else begin
                            strim_reg[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                            phase     <= PH_SETTLE;
                            timer     <= 16'(TRIM_GUARD);
                        end
                    end

                // Gain of each band at two preset levels
                S_GAIN:
                    case (phase)
                        PH_SETTLE:
                            if (count_ready) begin
                                phase       <= PH_COUNT;
                                timer       <= 16'(GAIN_CYCLES - 1);
                                count_start <= edges;
                            end else if (!timer_done) begin
                                timer <= timer - 16'd1;
                            end
                        PH_COUNT:
                            if (!timer_done) begin
                                timer <= timer - 16'd1;
                            end else if (vsel_reg == VSEL_LOW) begin
                                low_count <= count;
                                vsel_reg  <= VSEL_HIGH;
                                phase     <= PH_SETTLE;
                                timer     <= 16'(PRESET_WAIT);
                            end else begin
                                phase     <= PH_DIVIDE;
                                quotient  <= count > low_count ? 5'd0 : 5'd31;
                                remainder <= 24'(GAIN_K_Q8) * (24'(count) + 24'(low_count))
                                             + {4'd0, count - low_count, 8'd0};
                                divisor   <= {3'd0, count - low_count, 9'd0};
                            end
                        default:
                            if (!icp_write) begin
                                remainder <= remainder - divisor;
                                quotient  <= quotient + 5'd1;
                            end else if (band_reg == 4'd15) begin
                                vsel_reg <= VSEL_SEARCH;
                                if (override_on) begin
                                    state <= S_RUN;
                                end else begin
                                    state         <= S_SEARCH;
                                    phase         <= PH_SETTLE;
                                    timer         <= 16'(PRESET_WAIT);
                                    bit_index     <= 3'd3;
                                    search_result <= '0;
                                    band_reg      <= 4'd7;
                                    measure_n     <= word_n;
                                end
                            end else begin
                                band_reg <= band_reg + 4'd1;
                                vsel_reg <= VSEL_LOW;
                                phase    <= PH_SETTLE;
                                timer    <= 16'(PRESET_WAIT);
                            end
                    endcase

                // Binary band search
                S_SEARCH:
                    if (phase == PH_SETTLE) begin
                        if (count_ready) begin
                            phase       <= PH_COUNT;
                            timer       <= 16'(SEARCH_CYCLES - 1);
                            count_start <= edges;
                        end else if (!timer_done) begin
                            timer <= timer - 16'd1;
                        end
                    end else if (!timer_done) begin
                        timer <= timer - 16'd1;
                    end else begin
                        centre[band_reg]       <= count_centre;
                        centre_valid[band_reg] <= 1'b1;
                        if (go_up)
                            search_result <= result_up;
                        if (bit_index == 3'd0) begin
                            state    <= S_RUN;
                            band_reg <= go_up ? result_up : search_result;
                            if (go_up && result_up == 4'd15) begin
                                centre[15]       <= 16'((32'(count_centre) *
                                                   (1024 + 32'(step_q10))) >> 10);
                                centre_valid[15] <= 1'b1;
                            end
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            band_reg  <= (go_up ? result_up : search_result) +
                                         4'((1 << (bit_index - 3'd1)) - 1);
                            phase     <= PH_SETTLE;
                            timer     <= '0;
                        end
                    end

                default: ;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Lock detection
    // -------------------------------------------------------------------------

    localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);
    localparam int BLANK_WIDTH  = $clog2(BLANK_CYCLES + 1);
    localparam int RUN_WIDTH    = $clog2(LOCK_CYCLES + 1);

    logic [SETTLE_WIDTH-1:0] settle_count;
    logic [BLANK_WIDTH-1:0]  blank_count;
    logic [RUN_WIDTH-1:0]    window_run;
    logic [15:0] miss_history;
    logic [4:0]  misses;
    logic        settled, armed, lock_restart;

    assign lock_restart = state != S_RUN || run_restart || search_start || !ctrl_enable;
    assign settled      = settle_count == SETTLE_WIDTH'(SETTLE_CYCLES);
    assign armed        = blank_count == BLANK_WIDTH'(BLANK_CYCLES);
    assign loss         = armed && (slip_seen || misses >= 5'd4);

    always_comb begin
        misses = '0;
        for (int i = 0; i < 16; i++)
            misses = misses + 5'(miss_history[i]);
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            settle_count <= '0;
            blank_count  <= '0;
            window_run   <= '0;
            miss_history <= '0;
            lock         <= 1'b0;
        end else if (lock_restart) begin
            settle_count <= '0;
            blank_count  <= '0;
            window_run   <= '0;
            miss_history <= '0;
            lock         <= 1'b0;
        end else begin
            if (!settled)
                settle_count <= settle_count + 1'b1;
            if (!armed)
                blank_count <= blank_count + 1'b1;
            else
                miss_history <= {miss_history[14:0], !in_window};
            if (!in_window)
                window_run <= '0;
            else if (window_run != RUN_WIDTH'(LOCK_CYCLES))
                window_run <= window_run + 1'b1;
            if (loss)
                lock <= 1'b0;
            else if (settled && window_run == RUN_WIDTH'(LOCK_CYCLES))
                lock <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Settings to the divider domain
    // -------------------------------------------------------------------------

    localparam int SETTING_BITS = 41;

    logic [3:0]              band_select;
    logic [5:0]              trim_seed;
    logic                    seed_toggle, trim_write_in_use;
    logic                    lms_active;
    logic [SETTING_BITS-1:0] setting_now, setting_sent;
    logic                    setting_req, setting_ack_sync1, setting_ack_sync2, setting_ack;

    assign band_select = state == S_GAIN || state == S_SEARCH || !override_on ? band_reg
                                                                              : override_band;

    assign lms_active = state == S_RUN && lock && ctrl_lms_en && !fail_bands[band_select];

    // The divider domain seeds the LMS from the band's TRIM outside run, on
    // a change of band, and when seed_toggle shows a write to the band in
    // use. Otherwise it keeps the LMS's position and offset while lock is
    // cleared, so that words written in lock do not restart the trim.
    assign trim_seed         = trim_table[band_select];
    assign trim_write_in_use = write_access && addr_trim && table_index == band_select;

    assign setting_now = {state != S_RUN, measure_n, word_n, word_f,
                          lms_active, lms_step, band_select, seed_toggle, trim_seed};

    assign setting_acked = setting_ack_sync2 == setting_req && setting_now == setting_sent;

    // The divider domain copies setting_sent only after the request toggle
    // has crossed, and a new value is sent only after the acknowledge has
    // come back, so the word crosses whole.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            seed_toggle       <= 1'b0;
            setting_sent      <= {1'b1, 4'd10, 4'd10, 16'd0, 1'b0, 4'd6, 4'd7, 1'b0, 6'd32};
            setting_req       <= 1'b0;
            setting_ack_sync1 <= 1'b0;
            setting_ack_sync2 <= 1'b0;
        end else begin
            if (trim_write_in_use)
                seed_toggle <= !seed_toggle;
            setting_ack_sync1 <= setting_ack;
            setting_ack_sync2 <= setting_ack_sync1;
            if (setting_ack_sync2 == setting_req && setting_now != setting_sent) begin
                setting_sent <= setting_now;
                setting_req  <= !setting_req;
            end
        end
    end

    logic        setting_req_sync1, setting_req_sync2, setting_take;
    logic        hold_div, lms_run_div, toggle_div, lms_seed;
    logic [3:0]  hold_n_div, nint_div, lms_step_div, band_div;
    logic [15:0] frac_div;
    logic [5:0]  seed_div, seed_next;

    assign setting_take = setting_req_sync2 != setting_ack;
    assign seed_next    = setting_take ? setting_sent[5:0] : seed_div;
    assign lms_seed     = setting_take ? setting_sent[SETTING_BITS-1] || setting_sent[10:7] != band_div ||
                                         setting_sent[6] != toggle_div
                                       : hold_div;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            setting_req_sync1 <= 1'b0;
            setting_req_sync2 <= 1'b0;
            setting_ack       <= 1'b0;
            {hold_div, hold_n_div, nint_div, frac_div,
             lms_run_div, lms_step_div, band_div, toggle_div, seed_div}
                <= {1'b1, 4'd10, 4'd10, 16'd0, 1'b0, 4'd6, 4'd7, 1'b0, 6'd32};
        end else begin
            setting_req_sync1 <= setting_req;
            setting_req_sync2 <= setting_req_sync1;
            if (setting_take) begin
                {hold_div, hold_n_div, nint_div, frac_div,
                 lms_run_div, lms_step_div, band_div, toggle_div, seed_div} <= setting_sent;
                setting_ack <= setting_req_sync2;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Modulator and modulus
    // -------------------------------------------------------------------------

    logic        [4:0]  mash_p;
    logic signed [17:0] mash_err;

    ladfrac_mash mash (
        .clk(div_clk), .rst_n(div_rst_n), .nint(nint_div), .frac(frac_div),
        .p(mash_p), .next, .err(mash_err)
    );

    assign p = hold_div ? {1'b0, hold_n_div} : mash_p;

    // -------------------------------------------------------------------------
    // Sign LMS
    // -------------------------------------------------------------------------

    // The sense bit of the pulse at edge m is taken at the reference fall
    // after it and reaches sense_div2 before edge m + 3, through the pin and
    // two synchroniser flops. err_d3 holds the error of the same edge m, so
    // the pair is updated together at edge m + 3.
    localparam int ENDSTOP_WIDTH = $clog2(ENDSTOP_UPDATES);

    // The accumulator is a position, the code that drives the DAC, and an
    // offset from that code's centre in 2^-20 of a code. Each trim step
    // changes the gain of the DAC's pedestal of 34 units and moves the
    // loop's static lead by about 15 ps at 700 MHz and ff, so the code moves
    // only when the offset passes HOLD_MARGIN.
    // The offset leaks back to the centre by 2^-shift of itself each update,
    // the scale of the update itself. With the code held it settles 2^9 c
    // codes from the centre, c being the mean of sign(s) * e there over about
    // 2^shift updates, so the code holds wherever |c| stays within
    // HOLD_MARGIN/2^9 and otherwise moves at (|c| - HOLD_MARGIN/2^9)/32 of a
    // code an update at step 6.
    localparam int                 OFFSET_BITS = 26;
    localparam logic signed [25:0] ONE_CODE    = 26'sd1 <<< 20;
    // |c| of 0.0195, above half the steepest change of c from one code to
    // the next (0.026 at 686 MHz) with room for the ripple of the average
    localparam logic signed [25:0] HOLD_MARGIN = 26'sd10 <<< 20;

    // The position runs up to four codes beyond either end of the trim,
    // where the code it gives stays at its end, so c no longer changes as
    // the position moves on and noise alone would walk it out. Each position
    // beyond the end therefore moves the level that the offset leaks to by
    // HOLD_MARGIN back towards the range, as a code of a steep band moves c.
    // The position then passes the end by more than a code only while c at
    // the end code stays beyond twice the hold band. The end stop counts
    // updates that leave it there, and one back within restarts the count.
    localparam logic signed [7:0] POSITION_LOW  = -8'sd4;
    localparam logic signed [7:0] POSITION_HIGH = 8'sd67;

    logic                          sense_div1, sense_div2;
    logic signed [17:0]            err_d1, err_d2, err_d3;
    logic signed [7:0]             lms_position, position_next;
    logic signed [OFFSET_BITS-1:0] lms_offset, offset_next;
    logic        [5:0]             lms_code;
    logic [ENDSTOP_WIDTH-1:0]      endstop_count;
    logic                          beyond, lms_held;

    // The end stop is reported as a toggle with its band, and fail lives on
    // the reference side, because the divider clock stops while the
    // synthesiser is disabled and could not clear a flag kept there.

    // Sign of the update. A positive sense bit with e < 0 means the DAC
    // charge was too large, so the trim rises with sign(s) * e.
    logic signed [17:0] lms_correction;
    assign lms_correction = sense_div2 ? err_d3 : -err_d3;

    logic        [4:0]  lms_shift;
    logic signed [7:0]  past_end;
    logic signed [31:0] lms_update, lms_leak, offset_sum, rounding;

    assign past_end   = lms_position > 8'sd63 ? lms_position - 8'sd63 :
                        lms_position < 8'sd0  ? lms_position : 8'sd0;
    assign lms_shift  = 5'(LMS_BASE_SHIFT) + {1'b0, lms_step_div};
    assign rounding   = 32'sd1 <<< (lms_shift - 5'd1);
    assign lms_update = ((32'(lms_correction) <<< 12) + rounding) >>> lms_shift;
    assign lms_leak   = (32'(lms_offset) + 32'(past_end) * 32'(HOLD_MARGIN) + rounding) >>> lms_shift;
    assign offset_sum = 32'(lms_offset) + lms_update - lms_leak;

    // Code step beyond the margin
    always_comb begin
        position_next = lms_position;
        offset_next   = OFFSET_BITS'(offset_sum);
        if (offset_sum > 32'(HOLD_MARGIN)) begin
            if (lms_position < POSITION_HIGH) begin
                position_next = lms_position + 8'sd1;
                offset_next   = OFFSET_BITS'(offset_sum - 32'(ONE_CODE));
            end else begin
                offset_next = HOLD_MARGIN;
            end
        end else if (offset_sum < -32'(HOLD_MARGIN)) begin
            if (lms_position > POSITION_LOW) begin
                position_next = lms_position - 8'sd1;
                offset_next   = OFFSET_BITS'(offset_sum + 32'(ONE_CODE));
            end else begin
                offset_next = -HOLD_MARGIN;
            end
        end
    end

    assign beyond   = position_next < -8'sd1 || position_next > 8'sd64;
    assign lms_code = lms_position < 0 ? 6'd0 : lms_position > 8'sd63 ? 6'd63 : lms_position[5:0];

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            sense_div1     <= 1'b0;
            sense_div2     <= 1'b0;
            err_d1         <= '0;
            err_d2         <= '0;
            err_d3         <= '0;
            lms_position   <= 8'sd32;
            lms_offset     <= '0;
            endstop_count  <= '0;
            lms_held       <= 1'b0;
            endstop_toggle <= 1'b0;
            endstop_band   <= 4'd0;
        end else begin
            sense_div1 <= sense_q;
            sense_div2 <= sense_div1;
            err_d1     <= mash_err;
            err_d2     <= err_d1;
            err_d3     <= err_d2;

            if (lms_seed) begin
                lms_position  <= {2'b00, seed_next};
                lms_offset    <= '0;
                endstop_count <= '0;
                lms_held      <= 1'b0;
            end else if (lms_run_div && !lms_held) begin
                lms_position <= position_next;
                lms_offset   <= offset_next;
                if (!beyond) begin
                    endstop_count <= '0;
                end else if (endstop_count == ENDSTOP_WIDTH'(ENDSTOP_UPDATES - 1)) begin
                    lms_held       <= 1'b1;
                    endstop_toggle <= !endstop_toggle;
                    endstop_band   <= band_div;
                end else begin
                    endstop_count <= endstop_count + 1'b1;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Trim back to the table
    // -------------------------------------------------------------------------

    // The code returns with its band, since the divider domain can still be
    // on the band before when the reference side has moved on.
    logic [9:0]  trim_snap;
    logic        trim_req, trim_ack_sync1, trim_ack_sync2, trim_ack;
    logic        trim_req_sync1, trim_req_sync2, trim_return;
    logic [15:0] trim_wait;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            trim_snap      <= {4'd7, 6'd32};
            trim_req       <= 1'b0;
            trim_ack_sync1 <= 1'b0;
            trim_ack_sync2 <= 1'b0;
        end else begin
            trim_ack_sync1 <= trim_ack;
            trim_ack_sync2 <= trim_ack_sync1;
            if (trim_ack_sync2 == trim_req && trim_snap != {band_div, lms_code}) begin
                trim_snap <= {band_div, lms_code};
                trim_req  <= !trim_req;
            end
        end

    // A code snapped before the divider domain took a TRIM write would
    // overwrite the value written, so the returns of a band just written are
    // dropped until that domain acknowledges the setting in use. Every such
    // code has crossed by then, since it left no later than the acknowledge.
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            trim_req_sync1 <= 1'b0;
            trim_req_sync2 <= 1'b0;
            trim_ack       <= 1'b0;
            trim_wait      <= '0;
        end else begin
            trim_req_sync1 <= trim_req;
            trim_req_sync2 <= trim_req_sync1;
            trim_ack       <= trim_req_sync2;
            if (setting_acked)
                trim_wait <= '0;
            if (write_access && addr_trim)
                trim_wait[table_index] <= 1'b1;
        end

    assign trim_return = trim_req_sync2 != trim_ack && !trim_wait[trim_snap[9:6]];

    // -------------------------------------------------------------------------
    // Tables
    // -------------------------------------------------------------------------

    // A write takes precedence over a return to the same band
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            for (int b = 0; b < 16; b++) begin
                icp_table[b]  <= 5'd11;
                trim_table[b] <= 6'd32;
            end
        end else begin
            if (write_access && addr_icp)
                icp_table[table_index] <= pwdata[4:0];
            else if (icp_write)
                icp_table[band_reg] <= icp_value;
            if (trim_return)
                trim_table[trim_snap[9:6]] <= trim_snap[5:0];
            if (write_access && addr_trim)
                trim_table[table_index] <= pwdata[5:0];
        end
    end

    // -------------------------------------------------------------------------
    // Analog controls
    // -------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            pd     <= 1'b1;
            en     <= 1'b0;
            dacen  <= 1'b0;
            preset <= 1'b1;
            vsel   <= VSEL_SEARCH;
            band   <= 4'd7;
            icp    <= 5'd11;
            trim   <= 6'd32;
            strim  <= 5'd16;
            fail   <= 1'b0;
        end else begin
            pd     <= state == S_OFF;
            en     <= state == S_GAIN || state == S_SEARCH || state == S_RUN;
            dacen  <= state == S_RUN;
            preset <= state != S_TRIM && state != S_RUN;
            vsel   <= vsel_reg;
            band   <= band_select;
            icp    <= icp_table[band_select];
            trim   <= trim_table[band_select];
            strim  <= strim_reg;
            fail   <= fail_bands[band_select];
        end
    end

endmodule

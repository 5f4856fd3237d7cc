// =============================================================================
// ladfrac_ctrl.sv    synthesiser control logic top
// =============================================================================

`timescale 1ns/1ps

module ladfrac_ctrl #(
    parameter int BIAS_CYCLES    = 100,
    parameter int TRIM_SETTLE    = 16,
    parameter int SENSE_CYCLES   = 64,
    parameter int GAIN_SETTLE    = 25,
    parameter int GAIN_CYCLES    = 256,
    parameter int GAIN_K_Q8      = 293,
    parameter int SEARCH_CYCLES  = 80,
    parameter int BAND_STEP_Q10  = 92,
    parameter int SETTLE_CYCLES  = 100,
    parameter int LOCK_CYCLES    = 64,
    parameter int BLANK_CYCLES   = 128,
    parameter int ENDSTOP_UPDATES = 1024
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
    output logic        vsel,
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

    logic        access, write_access;
    logic        addr_icp, addr_trim, addr_mapped;
    logic        word_good, word_commit, word_reject;
    logic [3:0]  state;

    assign access       = psel && penable;
    assign write_access = access && pwrite;
    assign addr_icp     = paddr[5:4] == 2'b01;
    assign addr_trim    = paddr[5:4] == 2'b10;
    assign addr_mapped  = addr_icp || addr_trim || paddr <= ADDR_LMS_STEP;

    // Word check
    assign word_good   = (nint_reg >= 4'd7 && nint_reg <= 4'd13) ||
                         (nint_reg == 4'd14 && pwdata == 16'd0);
    assign word_commit = write_access && paddr == ADDR_FRAC && word_good;
    assign word_reject = write_access && paddr == ADDR_FRAC && !word_good;

    assign pready  = 1'b1;
    assign pslverr = access && (!addr_mapped || (pwrite && paddr == ADDR_STATUS) || word_reject);

    // Read data is forced low outside a selected transfer, so an unknown
    // address on an idle bus never reaches prdata.
    always_comb begin
        prdata = '0;
        if (psel) begin
            if (addr_icp)
                prdata = {11'd0, icp_table[paddr[3:0]]};
            else if (addr_trim)
                prdata = {10'd0, trim_table[paddr[3:0]]};
            else
                case (paddr)
                    ADDR_CTRL:     prdata = {14'd0, ctrl_lms_en, ctrl_enable};
                    ADDR_NINT:     prdata = {12'd0, nint_reg};
                    ADDR_FRAC:     prdata = word_f;
                    ADDR_STATUS:   prdata = {4'd0, state, band, 1'b0, word_error, fail, lock};
                    ADDR_OVERRIDE: prdata = {11'd0, override_on, override_band};
                    ADDR_LMS_STEP: prdata = {12'd0, lms_step};
                    default:       prdata = '0;
                endcase
        end
    end

    // Register writes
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
            lms_step      <= 4'd4;
        end else begin
            if (write_access)
                case (paddr)
                    ADDR_CTRL:     {ctrl_lms_en, ctrl_enable} <= pwdata[1:0];
                    ADDR_NINT:     nint_reg <= pwdata[3:0];
                    ADDR_OVERRIDE: {override_on, override_band} <= pwdata[4:0];
                    ADDR_LMS_STEP: lms_step <= pwdata[3:0];
                    default:       ;
                endcase
            if (word_commit) begin
                word_n     <= nint_reg;
                word_f     <= pwdata;
                word_error <= 1'b0;
            end
            if (word_reject)
                word_error <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Tables
    // -------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            for (int b = 0; b < 16; b++) begin
                icp_table[b]  <= 5'd11;
                trim_table[b] <= 6'd32;
            end
        end else if (write_access && addr_icp) begin
            icp_table[paddr[3:0]] <= pwdata[4:0];
        end else if (write_access && addr_trim) begin
            trim_table[paddr[3:0]] <= pwdata[5:0];
        end
    end

    // -------------------------------------------------------------------------
    // Outputs held off
    // -------------------------------------------------------------------------

    assign state  = 4'd0;
    assign pd     = !ctrl_enable;
    assign en     = 1'b0;
    assign dacen  = 1'b0;
    assign preset = 1'b1;
    assign vsel   = 1'b0;
    assign band   = override_on ? override_band : 4'd7;
    assign icp    = icp_table[band];
    assign trim   = trim_table[band];
    assign strim  = 5'd16;
    assign lock   = 1'b0;
    assign fail   = 1'b0;

    logic signed [17:0] mash_err;

    ladfrac_mash mash (
        .clk(div_clk), .rst_n(div_rst_n), .nint(word_n), .frac(word_f),
        .p, .next, .err(mash_err)
    );

endmodule

// ==============================================================================
// qclk_ctrl.sv  Control logic of the clock multiplier
// ==============================================================================

`timescale 1ps / 1ps

module qclk_ctrl #(
    parameter logic       PRESET_START     = 1'b1,
    parameter logic       PRESET_MODE_HIGH = 1'b1,
    parameter logic [5:0] PRESET_COARSE    = 6'd32,
    parameter logic [5:0] PRESET_FINE      = 6'd32,
    parameter logic [1:0] PRESET_WIDTH     = 2'd1,
    parameter logic [3:0] PRESET_TRIM      = 4'd8,
    parameter logic [7:0] PRESET_SKEW_LOW  = 8'h00,
    parameter logic [7:0] PRESET_SKEW_HIGH = 8'h00,
    parameter logic [7:0] PRESET_GAIN_FAST = 8'h42,
    parameter logic [7:0] PRESET_GAIN_SLOW = 8'h06,
    parameter logic [5:0] PRESET_HANDOFF   = 6'd30,
    parameter logic [7:0] PRESET_WAIT      = 8'd2,
    parameter logic       PRESET_RUNNING   = 1'b0
) (
    input  logic       clk_ctl,
    input  logic       por_n,
    input  logic       bbpd,
    input  logic       sense,
    input  logic       div_clk,
    input  logic [7:0] count,
    input  logic       csb,
    input  logic       sclk,
    input  logic       sdi,

    output logic [5:0] coarse,
    output logic [5:0] fine,
    output logic       mode_high,
    output logic       osc_en,
    output logic       bias_en,
    output logic       inj_en,
    output logic [1:0] width,
    output logic [2:0] skew2,
    output logic [3:0] trim,
    output logic       iq_swap,
    output logic       div_flip,
    output logic       cnt_gate,
    output logic       cnt_clr,
    output logic       lock,
    output logic [1:0] err
);

    // --------------------------------------------------------------------------
    // Reset release
    // --------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_ctl or negedge por_n) begin
        if (!por_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // --------------------------------------------------------------------------
    // Registers
    // --------------------------------------------------------------------------

    logic       start;
    logic       mode_request;
    logic [5:0] preset_coarse;
    logic [5:0] preset_fine;
    logic [7:0] skew_low;
    logic [7:0] skew_high;
    logic [7:0] gain_fast;
    logic [7:0] gain_slow;
    logic [5:0] handoff;
    logic [7:0] settle_wait;

    qclk_regs #(
        .PRESET_START     (PRESET_START),
        .PRESET_MODE_HIGH (PRESET_MODE_HIGH),
        .PRESET_COARSE    (PRESET_COARSE),
        .PRESET_FINE      (PRESET_FINE),
        .PRESET_WIDTH     (PRESET_WIDTH),
        .PRESET_TRIM      (PRESET_TRIM),
        .PRESET_SKEW_LOW  (PRESET_SKEW_LOW),
        .PRESET_SKEW_HIGH (PRESET_SKEW_HIGH),
        .PRESET_GAIN_FAST (PRESET_GAIN_FAST),
        .PRESET_GAIN_SLOW (PRESET_GAIN_SLOW),
        .PRESET_HANDOFF   (PRESET_HANDOFF),
        .PRESET_WAIT      (PRESET_WAIT)
    ) registers (
        .clk           (clk_ctl),
        .reset_n       (reset_n),
        .csb           (csb),
        .sclk          (sclk),
        .sdi           (sdi),
        .start         (start),
        .mode_high     (mode_request),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .width         (width),
        .trim          (trim),
        .skew_low      (skew_low),
        .skew_high     (skew_high),
        .gain_fast     (gain_fast),
        .gain_slow     (gain_slow),
        .handoff       (handoff),
        .settle_wait   (settle_wait)
    );

    // --------------------------------------------------------------------------
    // Sequencer
    // --------------------------------------------------------------------------

    logic filter_load;
    logic filter_enable;

    qclk_seq #(
        .PRESET_MODE_HIGH (PRESET_MODE_HIGH),
        .PRESET_RUNNING   (PRESET_RUNNING)
    ) sequencer (
        .clk           (clk_ctl),
        .reset_n       (reset_n),
        .start         (start),
        .mode_request  (mode_request),
        .settle_wait   (settle_wait),
        .mode_high     (mode_high),
        .bias_en       (bias_en),
        .osc_en        (osc_en),
        .inj_en        (inj_en),
        .filter_load   (filter_load),
        .filter_enable (filter_enable)
    );

    // --------------------------------------------------------------------------
    // Drift filter
    // --------------------------------------------------------------------------

    qclk_drift #(
        .PRESET_COARSE (PRESET_COARSE),
        .PRESET_FINE   (PRESET_FINE)
    ) drift (
        .clk           (clk_ctl),
        .reset_n       (reset_n),
        .load          (filter_load),
        .enable        (filter_enable),
        .gear_fast     (1'b0),
        .bbpd          (bbpd),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .gain_fast     (gain_fast),
        .gain_slow     (gain_slow),
        .handoff       (handoff),
        .coarse        (coarse),
        .fine          (fine)
    );

    // --------------------------------------------------------------------------
    // Pulse skew and fixed outputs
    // --------------------------------------------------------------------------

    // No logic reads the rotation sense, so iq_swap stays low and the sense 0
    // skew applies. freq_counter is held cleared, and lock and err stay low.
    assign iq_swap  = 1'b0;
    assign skew2    = mode_high ? (iq_swap ? skew_high[6:4] : skew_high[2:0])
                                : (iq_swap ? skew_low[6:4]  : skew_low[2:0]);
    assign div_flip = 1'b0;
    assign cnt_gate = 1'b0;
    assign cnt_clr  = 1'b1;
    assign lock     = 1'b0;
    assign err      = 2'b00;

endmodule

// ==============================================================================
// qclk_cosim.sv  Single-vector wrapper of qclk_ctrl for d_cosim
// ==============================================================================

`timescale 1ps / 1ps

// d_cosim (ivlng, ngspice 45) maps the first node of each bracketed list to
// the most significant bit of the vector, on the input and the output side
// alike, as the known pattern of the bit order case shows. A deck therefore
// lists the nodes in the order of the concatenations below, left to right.
// The ivlng shim copies one 32-bit VPI word a port, so neither vector may
// grow past 32 bits.

module qclk_cosim #(
    parameter logic       PRESET_START     = 1'b1,
    parameter logic       PRESET_MODE_HIGH = 1'b1,
    parameter logic [5:0] PRESET_COARSE    = 6'd32,
    parameter logic [5:0] PRESET_FINE      = 6'd32,
    parameter logic [1:0] PRESET_WIDTH     = 2'd1,
    parameter logic [3:0] PRESET_TRIM      = 4'd8,
    parameter logic [4:0] PRESET_SKEW_LOW  = 5'd0,
    parameter logic [4:0] PRESET_SKEW_HIGH = 5'd0,
    parameter logic [7:0] PRESET_GAIN_FAST = 8'hC3,
    parameter logic [7:0] PRESET_GAIN_SLOW = 8'h07,
    parameter logic [5:0] PRESET_HANDOFF   = 6'd48,
    parameter logic [7:0] PRESET_WAIT      = 8'd7,
    parameter logic       PRESET_RUNNING   = 1'b0
) (
    input  logic [15:0] from_spice,
    output logic [31:0] to_spice
);

    logic       clk_ctl;
    logic       por_n;
    logic       bbpd;
    logic       sense;
    logic       div_clk;
    logic [7:0] count;
    logic       csb;
    logic       sclk;
    logic       sdi;

    logic [5:0] coarse;
    logic [5:0] fine;
    logic       mode_high;
    logic       osc_en;
    logic       bias_en;
    logic       inj_en1;
    logic       inj_en2;
    logic [1:0] width;
    logic [4:0] skew2;
    logic [3:0] trim;
    logic       iq_swap;
    logic       div_flip;
    logic       cnt_gate;
    logic       cnt_clr;

    // --------------------------------------------------------------------------
    // Vector order
    // --------------------------------------------------------------------------

    assign {clk_ctl, por_n, bbpd, sense, div_clk, count, csb, sclk, sdi} = from_spice;

    // lock and err are left off, because nothing analog reads them and the
    // output vector is full at 32 bits.
    assign to_spice = {coarse, fine, mode_high, osc_en, bias_en, inj_en1, inj_en2,
                       width, skew2, trim, iq_swap, div_flip, cnt_gate, cnt_clr};

    // --------------------------------------------------------------------------
    // Logic
    // --------------------------------------------------------------------------

    qclk_ctrl #(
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
        .PRESET_WAIT      (PRESET_WAIT),
        .PRESET_RUNNING   (PRESET_RUNNING)
    ) control (
        .clk_ctl   (clk_ctl),
        .por_n     (por_n),
        .bbpd      (bbpd),
        .sense     (sense),
        .div_clk   (div_clk),
        .count     (count),
        .csb       (csb),
        .sclk      (sclk),
        .sdi       (sdi),
        .coarse    (coarse),
        .fine      (fine),
        .mode_high (mode_high),
        .osc_en    (osc_en),
        .bias_en   (bias_en),
        .inj_en1   (inj_en1),
        .inj_en2   (inj_en2),
        .width     (width),
        .skew2     (skew2),
        .trim      (trim),
        .iq_swap   (iq_swap),
        .div_flip  (div_flip),
        .cnt_gate  (cnt_gate),
        .cnt_clr   (cnt_clr),
        .lock      (),
        .err       ()
    );

endmodule

// ==============================================================================
// tb_logic.sv  Top of the cocotb bench around the z-domain model
// ==============================================================================

`timescale 1ps / 1ps

module tb_logic #(
    parameter logic MODE_HIGH = 1'b1
) (
    input  logic        clk_ctl,
    input  logic        por_n,
    input  logic        bbpd,
    input  logic        sense,
    input  logic        div_clk,
    input  logic [7:0]  count,
    input  logic        csb,
    input  logic        sclk,
    input  logic        sdi,
    output logic [34:0] outputs
);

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
    logic       lock;
    logic [1:0] err;

    // One vector, so that the bench reads every output in one access
    assign outputs = {coarse, fine, mode_high, osc_en, bias_en, inj_en1, inj_en2, width,
                      skew2, trim, iq_swap, div_flip, cnt_gate, cnt_clr, lock, err};

    qclk_ctrl #(
        .PRESET_MODE_HIGH (MODE_HIGH)
    ) dut (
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
        .lock      (lock),
        .err       (err)
    );

endmodule

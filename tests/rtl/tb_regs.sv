// ==============================================================================
// tb_regs.sv  Serial write port and register file
// ==============================================================================

`timescale 1ps / 1ps

module tb_regs;

    `include "check.svh"

    localparam int PERIOD = 16000;

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic csb = 1'b1;
    logic sclk = 1'b0;
    logic sdi = 1'b0;

    logic       start;
    logic       mode_high;
    logic [5:0] preset_coarse;
    logic [5:0] preset_fine;
    logic [1:0] width;
    logic [3:0] trim;
    logic [4:0] skew_low;
    logic [4:0] skew_high;
    logic       restart;
    logic [7:0] gain_fast;
    logic [7:0] gain_slow;
    logic [5:0] handoff;
    logic [7:0] settle_wait;

    always #(PERIOD / 2) clk = ~clk;

    qclk_regs #(
        .PRESET_START     (1'b0),
        .PRESET_MODE_HIGH (1'b1),
        .PRESET_COARSE    (6'd37),
        .PRESET_FINE      (6'd11),
        .PRESET_WIDTH     (2'd2),
        .PRESET_TRIM      (4'd9),
        .PRESET_SKEW_LOW  (5'h11),
        .PRESET_SKEW_HIGH (5'h05),
        .PRESET_GAIN_FAST (8'h43),
        .PRESET_GAIN_SLOW (8'h07),
        .PRESET_HANDOFF   (6'd27),
        .PRESET_WAIT      (8'd5)
    ) dut (
        .clk           (clk),
        .reset_n       (reset_n),
        .csb           (csb),
        .sclk          (sclk),
        .sdi           (sdi),
        .restart       (restart),
        .start         (start),
        .mode_high     (mode_high),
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

    // One byte a register, in address order
    logic [87:0] image;

    assign image = {6'd0, mode_high, start, 2'd0, preset_coarse, 2'd0, preset_fine,
                    6'd0, width, 4'd0, trim, 3'd0, skew_low, 3'd0, skew_high, gain_fast,
                    gain_slow, 2'd0, handoff, settle_wait};

    function automatic logic [87:0] slot(input int address, input logic [7:0] value);
        return 88'(value) << (8 * (10 - address));
    endfunction

    `include "serial.svh"

    int pulses = 0;

    always @(posedge clk)
        if (restart)
            pulses++;

    // --------------------------------------------------------------------------
    // Cases
    // --------------------------------------------------------------------------

    logic [87:0] previous;
    logic [87:0] expected;

    // The written register takes the data under its mask, and every other
    // register keeps its value.
    task automatic expect_write(input string name, input logic [3:0] address,
                                input logic [7:0] data, input logic [7:0] mask);
        previous = image;
        write(address, data);
        expected = (previous & ~slot(address, mask)) | slot(address, data & mask);
        check(name, image === expected,
              $sformatf("register image %h, expected %h", image, expected));
    endtask

    initial begin
        repeat (3) @(negedge clk);
        reset_n = 1'b1;
        @(negedge clk);

        check("reset_values",
              image === {8'h02, 8'd37, 8'd11, 8'd2, 8'd9, 8'h11, 8'h05, 8'h43, 8'h07, 8'd27, 8'd5},
              $sformatf("register image %h", image));

        pulses = 0;
        expect_write("write_control",   4'h0, 8'hFD, 8'h03);
        check("restart_on_control", pulses == 1,
              $sformatf("%0d restart pulses after a control write, expected 1", pulses));
        pulses = 0;
        expect_write("write_coarse",    4'h1, 8'hEA, 8'h3F);
        expect_write("write_fine",      4'h2, 8'h35, 8'h3F);
        check("no_restart_on_presets", pulses == 0,
              $sformatf("%0d restart pulses after preset writes", pulses));
        expect_write("write_width",     4'h3, 8'hFE, 8'h03);
        expect_write("write_trim",      4'h4, 8'h36, 8'h0F);
        expect_write("write_skew_low",  4'h5, 8'hD3, 8'h1F);
        expect_write("write_skew_high", 4'h6, 8'h2E, 8'h1F);
        expect_write("write_gain_fast", 4'h7, 8'h5A, 8'hFF);
        expect_write("write_gain_slow", 4'h8, 8'hA6, 8'hFF);
        expect_write("write_handoff",   4'h9, 8'h9D, 8'h3F);
        expect_write("write_wait",      4'hA, 8'hC4, 8'hFF);

        previous = image;
        write(4'hF, 8'hFF);
        check("write_unused", image === previous,
              $sformatf("register image %h changed from %h", image, previous));

        // Frames that must be dropped
        previous = image;
        send({16'h0000, 4'h1, 4'h8, 8'h05}, 16);
        check("drop_reserved", image === previous,
              $sformatf("register image %h changed from %h", image, previous));

        previous = image;
        send({17'h00000, 4'h1, 4'h0, 7'h05}, 15);
        check("drop_short", image === previous,
              $sformatf("register image %h changed from %h", image, previous));

        previous = image;
        send({15'h0000, 4'h1, 4'h0, 8'h05, 1'b1}, 17);
        check("drop_long", image === previous,
              $sformatf("register image %h changed from %h", image, previous));

        previous = image;
        repeat (16) begin
            sdi = 1'b1;
            #(SCLK_PERIOD / 2);
            sclk = 1'b1;
            #(SCLK_PERIOD / 2);
            sclk = 1'b0;
        end
        #(SCLK_PERIOD);
        check("ignore_deselected", image === previous,
              $sformatf("register image %h changed from %h", image, previous));

        // Back-to-back frames after a dropped one
        write(4'h1, 8'h07);
        write(4'h2, 8'h3E);
        check("back_to_back", preset_coarse == 6'd7 && preset_fine == 6'd62,
              $sformatf("coarse %0d fine %0d, expected 7 and 62", preset_coarse, preset_fine));

        finish_bench();
    end

endmodule

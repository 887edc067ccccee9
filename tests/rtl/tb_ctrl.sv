// ==============================================================================
// tb_ctrl.sv  Start-up, warm start, mode change and stop
// ==============================================================================

`timescale 1ps / 1ps

module tb_ctrl;

    `include "check.svh"

    localparam int PERIOD = 16000;

    logic       clk_ctl = 1'b0;
    logic       por_n = 1'b1;
    logic       bbpd = 1'b1;
    logic       sense = 1'b1;
    logic       csb = 1'b1;
    logic       sclk = 1'b0;
    logic       sdi = 1'b0;
    logic       div_clk = 1'b0;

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

    logic       idle_osc_en;
    logic       idle_bias_en;

    logic [5:0] warm_coarse;
    logic [5:0] warm_fine;
    logic       warm_mode_high;
    logic       warm_osc_en;
    logic       warm_bias_en;
    logic       warm_inj_en1;
    logic       warm_inj_en2;
    logic [4:0] warm_skew2;
    logic [3:0] warm_trim;

    always #(PERIOD / 2) clk_ctl = ~clk_ctl;

    // Four divided edges a cycle for the warm instance, between clk_ctl edges
    initial begin
        #(PERIOD / 8);
        forever #(PERIOD / 8) div_clk = ~div_clk;
    end

    // A ring that never starts (no divided edge)
    qclk_ctrl #(
        .PRESET_MODE_HIGH (1'b1),
        .PRESET_COARSE    (6'd21),
        .PRESET_FINE      (6'd40),
        .PRESET_SKEW_LOW  (5'd9),
        .PRESET_SKEW_HIGH (5'd26)
    ) dut (
        .clk_ctl   (clk_ctl),
        .por_n     (por_n),
        .bbpd      (bbpd),
        .sense     (sense),
        .div_clk   (1'b0),
        .count     (8'd0),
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

    qclk_ctrl #(
        .PRESET_START (1'b0)
    ) idle (
        .clk_ctl   (clk_ctl),
        .por_n     (por_n),
        .bbpd      (bbpd),
        .sense     (1'b0),
        .div_clk   (1'b0),
        .count     (8'd0),
        .csb       (1'b1),
        .sclk      (1'b0),
        .sdi       (1'b0),
        .coarse    (),
        .fine      (),
        .mode_high (),
        .osc_en    (idle_osc_en),
        .bias_en   (idle_bias_en),
        .inj_en1   (),
        .inj_en2   (),
        .width     (),
        .skew2     (),
        .trim      (),
        .iq_swap   (),
        .div_flip  (),
        .cnt_gate  (),
        .cnt_clr   (),
        .lock      (),
        .err       ()
    );

    // Warm start of a transistor loop run, sharing the serial pins
    qclk_ctrl #(
        .PRESET_MODE_HIGH (1'b1),
        .PRESET_COARSE    (6'd21),
        .PRESET_FINE      (6'd40),
        .PRESET_TRIM      (4'd11),
        .PRESET_SKEW_HIGH (5'd20),
        .PRESET_WAIT      (8'd4),
        .PRESET_RUNNING   (1'b1)
    ) warm (
        .clk_ctl   (clk_ctl),
        .por_n     (por_n),
        .bbpd      (bbpd),
        .sense     (1'b0),
        .div_clk   (div_clk),
        .count     (8'd0),
        .csb       (csb),
        .sclk      (sclk),
        .sdi       (sdi),
        .coarse    (warm_coarse),
        .fine      (warm_fine),
        .mode_high (warm_mode_high),
        .osc_en    (warm_osc_en),
        .bias_en   (warm_bias_en),
        .inj_en1   (warm_inj_en1),
        .inj_en2   (warm_inj_en2),
        .width     (),
        .skew2     (warm_skew2),
        .trim      (warm_trim),
        .iq_swap   (),
        .div_flip  (),
        .cnt_gate  (),
        .cnt_clr   (),
        .lock      (),
        .err       ()
    );

    `include "serial.svh"

    // --------------------------------------------------------------------------
    // Edge log
    // --------------------------------------------------------------------------

    // Times of the last edges, in clk_ctl periods
    longint osc_rise;
    longint bias_rise;
    longint err_time;
    longint warm_release;
    longint warm_inj_rise;
    longint warm_inj_fall;
    longint warm_mode_edge;
    longint warm_fine_edge;
    int     warm_drops = 0;
    int     warm_inj_drops = 0;

    always @(posedge osc_en)            osc_rise       = $time / PERIOD;
    always @(posedge bias_en)           bias_rise      = $time / PERIOD;
    always @(err)                       err_time       = $time / PERIOD;
    always @(posedge warm.reset_n)      warm_release   = $time / PERIOD;
    always @(posedge warm_inj_en1)      warm_inj_rise  = $time / PERIOD;
    always @(negedge warm_inj_en1)      warm_inj_fall  = $time / PERIOD;
    always @(warm_mode_high)            warm_mode_edge = $time / PERIOD;
    always @(warm_fine)                 warm_fine_edge = $time / PERIOD;
    always @(negedge warm_osc_en)       warm_drops++;
    always @(negedge warm_bias_en)      warm_drops++;
    always @(negedge warm_inj_en1)      warm_inj_drops++;

    // --------------------------------------------------------------------------
    // Cases
    // --------------------------------------------------------------------------

    int fine_start;
    logic [0:1] sense_steps;

    initial begin
        #1000 por_n = 1'b0;
        repeat (3) @(negedge clk_ctl);
        warm_inj_drops = 0;

        check("presets_in_reset", coarse == 6'd21 && fine == 6'd40 && mode_high && !osc_en
              && !bias_en && !inj_en1 && !inj_en2,
              $sformatf("coarse %0d fine %0d mode %b osc %b bias %b inj %b%b",
                        coarse, fine, mode_high, osc_en, bias_en, inj_en1, inj_en2));
        check("fixed_outputs", !lock && err == 2'b00 && cnt_clr && !cnt_gate && !iq_swap
              && !div_flip && width == 2'd1 && trim == 4'd8 && skew2 == 5'd26,
              $sformatf("lock %b err %b cnt_clr %b cnt_gate %b iq_swap %b div_flip %b width %0d trim %0d skew %0d",
                        lock, err, cnt_clr, cnt_gate, iq_swap, div_flip, width, trim, skew2));
        check("warm_reset_running", warm_osc_en && warm_bias_en && !warm_inj_en1 && !warm_inj_en2
              && warm_coarse == 6'd21 && warm_fine == 6'd40 && warm_trim == 4'd11 && warm_skew2 == 5'd20,
              $sformatf("osc %b bias %b inj %b%b coarse %0d fine %0d trim %0d skew %0d",
                        warm_osc_en, warm_bias_en, warm_inj_en1, warm_inj_en2, warm_coarse,
                        warm_fine, warm_trim, warm_skew2));

        // The cold instance waits 7 cycles, reads the sense three times and
        // finds no divided edge: no oscillation.
        por_n = 1'b1;
        repeat (16) @(negedge clk_ctl);
        check("bias_with_oscillator", osc_en && bias_en && osc_rise == bias_rise,
              $sformatf("osc_en %b bias_en %b", osc_en, bias_en));
        check("no_oscillation_error", err == 2'd3 && err_time - osc_rise == 10 && !inj_en1
              && !inj_en2 && !lock && cnt_clr && !cnt_gate,
              $sformatf("err %0d %0d cycles after osc_en (10 expected), inj %b%b lock %b",
                        err, err_time - osc_rise, inj_en1, inj_en2, lock));
        check("sense_sets_swap", iq_swap, "iq_swap stayed low with sense high");
        check("warm_injection_after_wait", warm_inj_en1 && warm_inj_en2
              && warm_inj_rise - warm_release == 4,
              $sformatf("inj_en %b%b, %0d cycles after reset release, expected 4",
                        warm_inj_en1, warm_inj_en2, warm_inj_rise - warm_release));
        check("idle_until_start", !idle_osc_en && !idle_bias_en,
              $sformatf("osc_en %b bias_en %b", idle_osc_en, idle_bias_en));

        // Slow gear at the reset shift of 7, where 512 decisions of q = 1 raise fine by 4
        fine_start = warm_fine;
        repeat (512) @(negedge clk_ctl);
        check("warm_tracks", warm_fine == fine_start + 4 && warm_coarse == 6'd21
              && warm_drops == 0 && warm_trim == 4'd11 && warm_skew2 == 5'd20,
              $sformatf("fine %0d from %0d, coarse %0d, %0d enable drops",
                        warm_fine, fine_start, warm_coarse, warm_drops));
        check("warm_injection_holds", warm_inj_drops == 0 && warm_inj_en1 && warm_inj_en2,
              $sformatf("injection fell %0d times", warm_inj_drops));

        // A mode change drops injection one cycle ahead of the mode, loads
        // the preset codes on the mode's own edge and starts over from the
        // wait ahead of the sense step.
        write(4'h0, 8'h01);
        repeat (3) @(negedge clk_ctl);
        check("mode_change_drops_injection", !warm_mode_high && warm_inj_fall + 1 == warm_mode_edge
              && !warm_inj_en2 && warm_osc_en,
              $sformatf("mode_high %b, inj_en1 fell at cycle %0d, mode changed at %0d",
                        warm_mode_high, warm_inj_fall, warm_mode_edge));
        check("mode_change_reloads", warm_coarse == 6'd21 && warm_fine == 6'd40
              && warm_fine_edge == warm_mode_edge
              && (warm.sequencer.state == 4'd1 || warm.sequencer.state == 4'd2),
              $sformatf("coarse %0d fine %0d, fine moved at cycle %0d and mode at %0d, state %0d",
                        warm_coarse, warm_fine, warm_fine_edge, warm_mode_edge, warm.sequencer.state));
        check("skew_low_mode", skew2 == 5'd9, $sformatf("skew2 %0d, expected 9", skew2));

        // Clearing the start bit turns everything off and clears the error
        write(4'h0, 8'h00);
        repeat (2) @(negedge clk_ctl);
        check("stop", !osc_en && !bias_en && !inj_en1 && err == 2'd0 && coarse == 6'd21
              && fine == 6'd40 && !warm_osc_en,
              $sformatf("osc %b bias %b inj %b err %0d coarse %0d fine %0d",
                        osc_en, bias_en, inj_en1, err, coarse, fine));

        // New wait and presets take effect at the next start
        write(4'hA, 8'd5);
        write(4'h1, 8'd12);
        write(4'h2, 8'd50);
        write(4'h0, 8'h03);
        repeat (14) @(negedge clk_ctl);
        check("restart_with_new_wait", err == 2'd3 && err_time - osc_rise == 8 && mode_high,
              $sformatf("err %0d %0d cycles after osc_en, expected 8", err, err_time - osc_rise));
        check("restart_with_new_presets", coarse == 6'd12 && fine == 6'd50,
              $sformatf("coarse %0d fine %0d, expected 12 and 50", coarse, fine));

        // sense reaches the sequencer through two flops
        sense = 1'b0;
        @(negedge clk_ctl);
        sense = 1'b1;
        @(negedge clk_ctl);
        sense_steps[0] = dut.sequencer.sense;
        @(negedge clk_ctl);
        sense_steps[1] = dut.sequencer.sense;
        check("sense_two_flops", sense_steps == 2'b01,
              $sformatf("sequencer sense %b one cycle and %b two cycles after a rise, expected 0 then 1",
                        sense_steps[0], sense_steps[1]));

        finish_bench();
    end

endmodule

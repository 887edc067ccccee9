// ==============================================================================
// tb_ctrl.sv  Start-up sequence, mode change and fixed outputs
// ==============================================================================

`timescale 1ps / 1ps

module tb_ctrl;

    `include "check.svh"

    localparam int PERIOD = 16000;

    logic       clk_ctl = 1'b0;
    logic       por_n = 1'b1;
    logic       bbpd = 1'b1;
    logic       csb = 1'b1;
    logic       sclk = 1'b0;
    logic       sdi = 1'b0;

    logic [5:0] coarse;
    logic [5:0] fine;
    logic       mode_high;
    logic       osc_en;
    logic       bias_en;
    logic       inj_en;
    logic [1:0] width;
    logic [2:0] skew2;
    logic [3:0] trim;
    logic       iq_swap;
    logic       div_flip;
    logic       cnt_gate;
    logic       cnt_clr;
    logic       lock;
    logic [1:0] err;

    logic       idle_osc_en;
    logic       idle_bias_en;
    logic       idle_inj_en;

    logic [5:0] warm_coarse;
    logic [5:0] warm_fine;
    logic       warm_osc_en;
    logic       warm_bias_en;
    logic       warm_inj_en;

    always #(PERIOD / 2) clk_ctl = ~clk_ctl;

    // Preset codes of a transistor run, and a second instance that waits
    // for a start bit.
    qclk_ctrl #(
        .PRESET_MODE_HIGH (1'b1),
        .PRESET_COARSE    (6'd21),
        .PRESET_FINE      (6'd40),
        .PRESET_SKEW_LOW  (8'h62),
        .PRESET_SKEW_HIGH (8'h35)
    ) dut (
        .clk_ctl   (clk_ctl),
        .por_n     (por_n),
        .bbpd      (bbpd),
        .sense     (1'b0),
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
        .inj_en    (inj_en),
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
        .inj_en    (idle_inj_en),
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

    // Warm start of a transistor loop run, with a wait that differs from the
    // three cycles of the first instance
    qclk_ctrl #(
        .PRESET_MODE_HIGH (1'b1),
        .PRESET_COARSE    (6'd21),
        .PRESET_FINE      (6'd40),
        .PRESET_WAIT      (8'd4),
        .PRESET_RUNNING   (1'b1)
    ) warm (
        .clk_ctl   (clk_ctl),
        .por_n     (por_n),
        .bbpd      (bbpd),
        .sense     (1'b0),
        .div_clk   (1'b0),
        .count     (8'd0),
        .csb       (1'b1),
        .sclk      (1'b0),
        .sdi       (1'b0),
        .coarse    (warm_coarse),
        .fine      (warm_fine),
        .mode_high (),
        .osc_en    (warm_osc_en),
        .bias_en   (warm_bias_en),
        .inj_en    (warm_inj_en),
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

    `include "serial.svh"

    // --------------------------------------------------------------------------
    // Edge log
    // --------------------------------------------------------------------------

    // Times of the last edges, in clk_ctl periods
    longint osc_rise;
    longint inj_rise;
    longint inj_fall;
    longint mode_edge;

    always @(posedge osc_en) osc_rise  = $time / PERIOD;
    always @(posedge inj_en) inj_rise  = $time / PERIOD;
    always @(negedge inj_en) inj_fall  = $time / PERIOD;
    always @(mode_high)      mode_edge = $time / PERIOD;

    longint warm_release;
    longint warm_inj_rise;
    int     warm_drops = 0;

    always @(posedge warm.reset_n)  warm_release  = $time / PERIOD;
    always @(posedge warm_inj_en)   warm_inj_rise = $time / PERIOD;
    always @(negedge warm_osc_en)   warm_drops++;
    always @(negedge warm_bias_en)  warm_drops++;

    // --------------------------------------------------------------------------
    // Cases
    // --------------------------------------------------------------------------

    int fine_start;
    int fine_locked;

    initial begin
        #1000 por_n = 1'b0;
        repeat (3) @(negedge clk_ctl);

        check("presets_in_reset", coarse == 6'd21 && fine == 6'd40 && mode_high && !osc_en
              && !bias_en && !inj_en,
              $sformatf("coarse %0d fine %0d mode %b osc %b bias %b inj %b",
                        coarse, fine, mode_high, osc_en, bias_en, inj_en));
        check("fixed_outputs", !lock && err == 2'b00 && cnt_clr && !cnt_gate && !iq_swap
              && !div_flip && width == 2'd1 && trim == 4'd8,
              $sformatf("lock %b err %b cnt_clr %b cnt_gate %b iq_swap %b div_flip %b width %0d trim %0d",
                        lock, err, cnt_clr, cnt_gate, iq_swap, div_flip, width, trim));

        check("warm_reset_running", warm_osc_en && warm_bias_en && !warm_inj_en
              && warm_coarse == 6'd21 && warm_fine == 6'd40,
              $sformatf("osc %b bias %b inj %b coarse %0d fine %0d",
                        warm_osc_en, warm_bias_en, warm_inj_en, warm_coarse, warm_fine));

        // Start from presets after reset
        por_n = 1'b1;
        repeat (12) @(negedge clk_ctl);
        check("warm_injection_after_wait", warm_inj_en && warm_inj_rise - warm_release == 4,
              $sformatf("inj_en %b, %0d cycles after reset release, expected 4",
                        warm_inj_en, warm_inj_rise - warm_release));
        check("warm_stays_running", warm_drops == 0 && warm_osc_en && warm_bias_en,
              $sformatf("%0d falling enable edges", warm_drops));
        check("bias_with_oscillator", osc_en && bias_en,
              $sformatf("osc_en %b bias_en %b", osc_en, bias_en));
        check("injection_after_wait", inj_en && inj_rise - osc_rise == 2,
              $sformatf("inj_en %b, %0d cycles after osc_en, expected 2", inj_en, inj_rise - osc_rise));
        check("skew_high_mode", skew2 == 3'd5, $sformatf("skew2 %0d, expected 5", skew2));
        check("idle_until_start", !idle_osc_en && !idle_bias_en && !idle_inj_en,
              $sformatf("osc_en %b bias_en %b inj_en %b", idle_osc_en, idle_bias_en, idle_inj_en));

        // Slow gear tracking, where 512 decisions of q = 1 raise fine by 8
        fine_start = fine;
        repeat (512) @(negedge clk_ctl);
        check("track_slow_up", fine == fine_start + 8 && coarse == 6'd21,
              $sformatf("fine %0d from %0d, coarse %0d, expected %0d and 21",
                        fine, fine_start, coarse, fine_start + 8));
        check("warm_tracks", warm_fine >= 6'd47 && warm_fine <= 6'd48 && warm_coarse == 6'd21,
              $sformatf("fine %0d coarse %0d, expected 47 or 48 and 21", warm_fine, warm_coarse));

        bbpd = 1'b0;
        fine_locked = fine;
        repeat (512) @(negedge clk_ctl);
        check("track_slow_down", fine == fine_locked - 8,
              $sformatf("fine %0d from %0d, expected %0d", fine, fine_locked, fine_locked - 8));

        // Mode change drops injection in the same cycle and starts over
        write(4'h0, 8'h01);
        repeat (2) @(negedge clk_ctl);
        check("mode_change_drops_injection", !mode_high && inj_fall == mode_edge,
              $sformatf("mode_high %b, inj_en fell at cycle %0d, mode changed at %0d",
                        mode_high, inj_fall, mode_edge));
        repeat (4) @(negedge clk_ctl);
        check("mode_change_restarts", inj_en && inj_rise - inj_fall == 2 && osc_en
              && coarse == 6'd21 && fine <= 6'd40 && fine >= 6'd39,
              $sformatf("inj_en %b back after %0d cycles, coarse %0d fine %0d",
                        inj_en, inj_rise - inj_fall, coarse, fine));
        check("skew_low_mode", skew2 == 3'd2, $sformatf("skew2 %0d, expected 2", skew2));

        // Clearing the start bit turns everything off
        write(4'h0, 8'h00);
        repeat (2) @(negedge clk_ctl);
        check("stop", !osc_en && !bias_en && !inj_en && coarse == 6'd21 && fine == 6'd40,
              $sformatf("osc %b bias %b inj %b coarse %0d fine %0d",
                        osc_en, bias_en, inj_en, coarse, fine));

        // New wait and presets take effect at the next start
        write(4'hA, 8'd5);
        write(4'h1, 8'd12);
        write(4'h2, 8'd50);
        write(4'h0, 8'h03);
        repeat (10) @(negedge clk_ctl);
        check("restart_with_new_wait", inj_en && inj_rise - osc_rise == 5 && mode_high,
              $sformatf("inj_en %b, %0d cycles after osc_en, expected 5", inj_en, inj_rise - osc_rise));
        check("restart_with_new_presets", coarse == 6'd12 && fine <= 6'd50 && fine >= 6'd49,
              $sformatf("coarse %0d fine %0d, expected 12 and 50 or 49", coarse, fine));

        finish_bench();
    end

endmodule

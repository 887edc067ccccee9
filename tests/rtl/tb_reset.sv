// ==============================================================================
// tb_reset.sv  No unknown output of qclk_ctrl after reset
// ==============================================================================

`timescale 1ps / 1ps

module tb_reset;

    `include "check.svh"

    localparam int PERIOD = 16000;
    localparam int SEED   = 7;

    logic       clk_ctl = 1'b0;
    logic       por_n;
    logic       bbpd = 1'b0;
    logic       sense = 1'b0;
    logic       div_clk = 1'b0;
    logic [7:0] count = 8'd0;
    logic       csb = 1'b1;
    logic       sclk = 1'b0;
    logic       sdi = 1'b0;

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

    always #(PERIOD / 2) clk_ctl = ~clk_ctl;
    always #2000 div_clk = ~div_clk;

    qclk_ctrl dut (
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

    // --------------------------------------------------------------------------
    // Unknown bits
    // --------------------------------------------------------------------------

    logic [34:0] outputs;

    assign outputs = {coarse, fine, mode_high, osc_en, bias_en, inj_en1, inj_en2, width,
                      skew2, trim, iq_swap, div_flip, cnt_gate, cnt_clr, lock, err};

    function automatic int unknown_bits(input logic [34:0] value);
        int total = 0;
        for (int index = 0; index < 35; index++)
            if ($isunknown(value[index]))
                total++;
        return total;
    endfunction

    int worst;
    int samples;

    // Every half period, so that a bit that goes unknown for part of a
    // cycle is caught.
    task automatic watch(input int half_periods);
        repeat (half_periods) begin
            #(PERIOD / 2 - 1000);
            samples++;
            if (unknown_bits(outputs) > worst)
                worst = unknown_bits(outputs);
            #1000;
        end
    endtask

    // --------------------------------------------------------------------------
    // Cases
    // --------------------------------------------------------------------------

    int seed = SEED;

    initial begin
        worst   = 0;
        samples = 0;

        // por_n leaves X as the supply ramps
        #3000 por_n = 1'b0;
        #1;
        check("unknown_at_assert", unknown_bits(outputs) == 0,
              $sformatf("%0d output bits unknown right after por_n fell", unknown_bits(outputs)));

        watch(8);
        por_n = 1'b1;

        fork
            watch(800);
            repeat (400) begin
                @(negedge clk_ctl);
                bbpd = $random(seed) & 1;
            end
        join
        check("unknown_after_release", worst == 0,
              $sformatf("%0d output bits unknown in %0d samples", worst, samples));

        // A second reset in mid-cycle, while tracking
        #(PERIOD / 4);
        por_n = 1'b0;
        #1;
        check("unknown_at_second_assert", unknown_bits(outputs) == 0,
              $sformatf("%0d output bits unknown right after por_n fell", unknown_bits(outputs)));
        check("reset_state", !osc_en && !bias_en && !inj_en1 && !inj_en2 && !lock && err == 2'b00,
              $sformatf("osc_en %b bias_en %b inj_en %b%b lock %b err %b",
                        osc_en, bias_en, inj_en1, inj_en2, lock, err));

        worst = 0;
        watch(8);
        por_n = 1'b1;
        watch(200);
        check("unknown_after_second_release", worst == 0,
              $sformatf("%0d output bits unknown in %0d samples", worst, samples));

        $display("unknown_outputs = %0d", worst);
        finish_bench();
    end

endmodule

// ==============================================================================
// tb_acquire.sv  Band search and PLL step around a behavioural ring
// ==============================================================================

`timescale 1ps / 1ps

module tb_acquire;

    `include "check.svh"

    localparam int  PERIOD      = 16000;
    localparam real COARSE_STEP = 0.0025;      // ring frequency a coarse code
    localparam int  TIMEOUT     = 6000;        // clk_ctl cycles a case

    localparam logic [3:0] SEARCH  = 4'd3;
    localparam logic [3:0] ACQUIRE = 4'd4;
    localparam logic [3:0] FAIL    = 4'd9;

    logic       clk_ctl = 1'b0;
    logic       por_n = 1'b1;
    logic       bbpd = 1'b0;
    logic       div_clk = 1'b0;
    logic [7:0] count = 8'd0;
    logic       csb = 1'b1;
    logic       sclk = 1'b0;
    logic       sdi = 1'b0;

    logic [5:0] coarse;
    logic [5:0] fine;
    logic       inj_en1;
    logic       cnt_gate;
    logic       cnt_clr;
    logic [1:0] err;

    always #(PERIOD / 2) clk_ctl = ~clk_ctl;

    initial begin
        #(PERIOD / 8);
        forever #(PERIOD / 8) div_clk = ~div_clk;
    end

    qclk_ctrl #(
        .PRESET_WAIT (8'd4)
    ) dut (
        .clk_ctl   (clk_ctl),
        .por_n     (por_n),
        .bbpd      (bbpd),
        .sense     (1'b0),
        .div_clk   (div_clk),
        .count     (count),
        .csb       (csb),
        .sclk      (sclk),
        .sdi       (sdi),
        .coarse    (coarse),
        .fine      (fine),
        .mode_high (),
        .osc_en    (),
        .bias_en   (),
        .inj_en1   (inj_en1),
        .inj_en2   (),
        .width     (),
        .skew2     (),
        .trim      (),
        .iq_swap   (),
        .div_flip  (),
        .cnt_gate  (cnt_gate),
        .cnt_clr   (cnt_clr),
        .lock      (),
        .err       (err)
    );

    `include "serial.svh"

    // --------------------------------------------------------------------------
    // Ring
    // --------------------------------------------------------------------------

    // The ring runs at 24 times the reference where the coarse code equals
    // aim at fine code 32. A higher code of either bank slows it. The
    // counter counts half the ring frequency, 48 a clk_ctl cycle at the
    // target, and bias adds a fixed error to it. The phase detector reads
    // the divided edge against the reference with injection off.
    real aim = 20.0;
    real fine_per_coarse = 48.0;
    real bias = 0.0;
    real counted = 0.0;
    real phase = 0.1;

    function automatic real ratio(input int coarse_code, input int fine_code);
        return 24.0 * (1.0 + COARSE_STEP * (aim - coarse_code - (fine_code - 32) / fine_per_coarse));
    endfunction

    function automatic real zero_drift_fine(input int coarse_code);
        return 32.0 + fine_per_coarse * (aim - coarse_code);
    endfunction

    always @(negedge clk_ctl) begin
        if (cnt_clr)
            counted = counted - $floor(counted);
        else if (cnt_gate)
            counted = counted + 2.0 * ratio(coarse, fine) * (1.0 + bias / 1536.0);
        count = 8'(int'($floor(counted)) % 256);
        phase = phase + 4.0 * (ratio(coarse, fine) / 24.0 - 1.0);
        phase = phase - $floor(phase + 0.5);
        bbpd  = phase > 0.0;
    end

    // --------------------------------------------------------------------------
    // Sequence log
    // --------------------------------------------------------------------------

    int   searched;
    int   recentres;
    int   top_runs;
    logic jump_after_recentre = 1'b0;
    int   recentre_from;
    int   recentre_to;
    int   recentre_fine;
    logic last_recentred = 1'b0;
    logic [3:0] last_state = 4'd0;

    always @(posedge clk_ctl) begin
        if (last_state == SEARCH && dut.sequencer.state == ACQUIRE)
            searched = dut.sequencer.load_coarse;
        if (dut.sequencer.recentred && !last_recentred) begin
            recentres++;
            recentre_from = coarse;
            recentre_to   = dut.sequencer.load_coarse;
            recentre_fine = dut.sequencer.load_fine;
            if (jump_after_recentre)
                aim = 21.79;
        end
        if (dut.sequencer.state == ACQUIRE && !dut.sequencer.filter_load && dut.sequencer.timer == 8'd31
            && dut.sequencer.top_pinned && dut.sequencer.fine_top && recentres != 0)
            top_runs++;
        last_recentred = dut.sequencer.recentred;
        last_state     = dut.sequencer.state;
    end

    // From reset with the given FINE register and HANDOFF register, up to
    // the start of injection or an error
    task automatic acquire(input int fine_preset, input int handoff);
        por_n = 1'b0;
        repeat (2) @(negedge clk_ctl);
        por_n = 1'b1;
        write(4'h2, 8'(fine_preset));
        write(4'h9, 8'(handoff));
        write(4'h0, 8'h03);
        searched  = -1;
        recentres   = 0;
        top_runs    = 0;
        for (int cycle = 0; cycle < TIMEOUT && !inj_en1 && err == 2'd0; cycle++)
            @(negedge clk_ctl);
    endtask

    // --------------------------------------------------------------------------
    // Cases
    // --------------------------------------------------------------------------

    real  offsets[3] = '{0.6, 0.8, 0.95};
    real  ratios[3]  = '{44.0, 48.0, 52.0};
    real  away;
    real  left;
    int   nearest;
    string name;

    initial begin
        // Targets 0.6, 0.8 and 0.95 of a step above and below code 20. The
        // search must end on the nearer code (within one count at 0.6) and
        // the PLL step within one code of the zero-drift code, without a
        // re-centre.
        for (int ratio_index = 0; ratio_index < 3; ratio_index++) begin
            fine_per_coarse = ratios[ratio_index];
            for (int offset_index = 0; offset_index < 3; offset_index++) begin
                for (int side = -1; side <= 1; side += 2) begin
                    aim  = 20.0 + side * offsets[offset_index];
                    bias = 0.0;
                    acquire(32, 48);
                    nearest = int'($floor(aim + 0.5));
                    away    = aim - searched;
                    left    = fine - zero_drift_fine(coarse);
                    name    = $sformatf("search_%s_%0d_ratio_%0d", side > 0 ? "above" : "below",
                                        int'(offsets[offset_index] * 100), int'(fine_per_coarse));
                    check(name, inj_en1 && recentres == 0 && (searched == nearest
                          || (offsets[offset_index] < 0.7 && away < 0.5 + 1.0 / 3.84 && away > -0.5 - 1.0 / 3.84))
                          && left <= 1.0 && left >= -1.0,
                          $sformatf("aim %.2f, search %0d, %0d re-centres, codes %0d/%0d at injection %.2f codes off, err %0d",
                                    aim, searched, recentres, coarse, fine, left, err));
                end
            end
        end

        // A FINE register at the top of the range puts the search a coarse
        // step low. The PLL step pins at fine 63, steps the coarse code up
        // once with the fine code 48 lower, and ends at the zero-drift code.
        for (int ratio_index = 0; ratio_index < 3; ratio_index++) begin
            fine_per_coarse = ratios[ratio_index];
            aim  = 20.9;
            bias = 0.0;
            acquire(63, 48);
            left = fine - zero_drift_fine(coarse);
            check($sformatf("recentre_up_ratio_%0d", int'(fine_per_coarse)),
                  inj_en1 && searched == 20 && recentres == 1 && recentre_from == 20 && recentre_to == 21
                  && recentre_fine == 15 && coarse == 6'd21 && left <= 1.0 && left >= -1.0,
                  $sformatf("search %0d, %0d re-centres from %0d to %0d/%0d, codes %0d/%0d at injection %.2f codes off",
                            searched, recentres, recentre_from, recentre_to, recentre_fine, coarse, fine, left));

            aim = 19.1;
            acquire(0, 48);
            left = fine - zero_drift_fine(coarse);
            check($sformatf("recentre_down_ratio_%0d", int'(fine_per_coarse)),
                  inj_en1 && searched == 20 && recentres == 1 && recentre_from == 20 && recentre_to == 19
                  && recentre_fine == 48 && coarse == 6'd19 && left <= 1.0 && left >= -1.0,
                  $sformatf("search %0d, %0d re-centres from %0d to %0d/%0d, codes %0d/%0d at injection %.2f codes off",
                            searched, recentres, recentre_from, recentre_to, recentre_fine, coarse, fine, left));
        end

        // With a HANDOFF register of 10 the re-centre lands on fine 53, and
        // the ring jumps faster at that moment so that the zero-drift code
        // is 70. The PLL step pins at fine 63 again and goes on without a
        // second re-centre.
        fine_per_coarse = 48.0;
        aim = 20.9;
        jump_after_recentre = 1'b1;
        acquire(63, 10);
        jump_after_recentre = 1'b0;
        check("recentre_once", inj_en1 && recentres == 1 && recentre_to == 21 && coarse == 6'd21
              && top_runs >= 2 && fine >= 6'd56,
              $sformatf("%0d re-centres to %0d/%0d, %0d windows at fine 63 after it, codes %0d/%0d at injection",
                        recentres, recentre_to, recentre_fine, top_runs, coarse, fine));

        // A zero HANDOFF register turns the re-centre off.
        aim = 20.9;
        acquire(63, 0);
        check("recentre_off", inj_en1 && recentres == 0 && coarse == 6'd20 && fine >= 6'd56,
              $sformatf("%0d re-centres, codes %0d/%0d at injection", recentres, coarse, fine));

        finish_bench();
    end

endmodule

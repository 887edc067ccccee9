// ==============================================================================
// tb_drift.sv  Drift filter direction, rate, hold and hand-off
// ==============================================================================

`timescale 1ps / 1ps

module tb_drift;

    `include "check.svh"

    localparam int PERIOD = 16000;

    logic       clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       load = 1'b0;
    logic       enable = 1'b0;
    logic       gear_fast = 1'b0;
    logic       gear_settle = 1'b0;
    logic       freeze = 1'b0;
    logic       bbpd = 1'b0;
    logic [5:0] preset_coarse = 6'd10;
    logic [5:0] preset_fine = 6'd20;
    logic [7:0] gain_fast = 8'h02;
    logic [7:0] gain_slow = 8'h06;
    logic [5:0] handoff = 6'd30;
    logic [5:0] coarse;
    logic [5:0] fine;
    logic       decision;
    logic [20:0] integral;

    always #(PERIOD / 2) clk = ~clk;

    qclk_drift dut (
        .clk           (clk),
        .reset_n       (reset_n),
        .load          (load),
        .enable        (enable),
        .gear_fast     (gear_fast),
        .gear_settle   (gear_settle),
        .freeze        (freeze),
        .bbpd          (bbpd),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .gain_fast     (gain_fast),
        .gain_slow     (gain_slow),
        .handoff       (handoff),
        .coarse        (coarse),
        .fine          (fine),
        .decision      (decision),
        .integral      (integral)
    );

    // --------------------------------------------------------------------------
    // Stimulus helpers
    // --------------------------------------------------------------------------

    // bbpd changes on the falling edge, half a period before it is sampled.
    task automatic start_from(input logic [5:0] coarse_code, input logic [5:0] fine_code);
        @(negedge clk);
        enable        = 1'b0;
        load          = 1'b1;
        preset_coarse = coarse_code;
        preset_fine   = fine_code;
        @(negedge clk);
        load   = 1'b0;
        enable = 1'b1;
    endtask

    task automatic decide(input logic value, input int cycles);
        repeat (cycles) begin
            bbpd = value;
            @(negedge clk);
        end
    endtask

    // The decision flop and the code register add two edges of latency.
    task automatic settle();
        enable = 1'b0;
        repeat (3) @(negedge clk);
    endtask

    // --------------------------------------------------------------------------
    // Cases
    // --------------------------------------------------------------------------

    int fine_low;
    int fine_high;
    int coarse_before;
    int fine_before;
    bit handed;
    int changes;
    int fine_steps[2];
    int handoffs;
    int last_handoff;
    int closest;
    int cycle;
    int seed;

    initial begin
        repeat (2) @(negedge clk);
        reset_n = 1'b1;

        // Slow gear at shift 6, where 512 decisions move 8 fine steps from 20.5
        gain_slow = 8'h06;
        start_from(6'd10, 6'd20);
        decide(1'b1, 512);
        enable = 1'b0;
        @(negedge clk);
        check("ramp_up_slow", fine == 6'd28 && coarse == 6'd10,
              $sformatf("fine %0d coarse %0d, expected 28 and 10", fine, coarse));

        start_from(6'd10, 6'd20);
        decide(1'b0, 512);
        enable = 1'b0;
        @(negedge clk);
        check("ramp_down_slow", fine == 6'd12 && coarse == 6'd10,
              $sformatf("fine %0d coarse %0d, expected 12 and 10", fine, coarse));

        // Fast gear at shift 2, where 64 decisions move 16 fine steps
        gear_fast = 1'b1;
        gain_fast = 8'h02;
        start_from(6'd10, 6'd20);
        decide(1'b1, 64);
        enable = 1'b0;
        @(negedge clk);
        check("ramp_up_fast", fine == 6'd36,
              $sformatf("fine %0d, expected 36", fine));
        gear_fast = 1'b0;

        // Alternating decisions hold the code
        gain_slow = 8'h06;
        start_from(6'd10, 6'd20);
        fine_low  = 63;
        fine_high = 0;
        repeat (512) begin
            decide(1'b1, 1);
            decide(1'b0, 1);
            if (fine < fine_low)  fine_low  = fine;
            if (fine > fine_high) fine_high = fine;
        end
        check("hold_alternating", fine_low == 20 && fine_high == 20,
              $sformatf("fine ranged %0d to %0d, expected 20", fine_low, fine_high));

        // With a proportional step of 1 the code dithers by one step only
        gain_slow = 8'h16;
        start_from(6'd10, 6'd20);
        fine_low  = 63;
        fine_high = 0;
        decide(1'b1, 4);
        repeat (512) begin
            decide(1'b1, 1);
            if (fine < fine_low)  fine_low  = fine;
            if (fine > fine_high) fine_high = fine;
            decide(1'b0, 1);
            if (fine < fine_low)  fine_low  = fine;
            if (fine > fine_high) fine_high = fine;
        end
        check("hold_alternating_proportional", fine_low == 19 && fine_high == 21,
              $sformatf("fine ranged %0d to %0d, expected 19 to 21", fine_low, fine_high));

        // The proportional step follows each decision at once
        gain_slow = 8'h36;
        start_from(6'd10, 6'd20);
        decide(1'b1, 3);
        fine_high = fine;
        decide(1'b0, 1);
        @(negedge clk);
        fine_low = fine;
        check("proportional_step", fine_high == 23 && fine_low == 17,
              $sformatf("fine %0d then %0d, expected 23 then 17", fine_high, fine_low));

        // Hand-off at the top lands on coarse + 1 and fine 64 - handoff
        gain_slow = 8'h00;
        handoff   = 6'd30;
        start_from(6'd10, 6'd62);
        handed = 1'b0;
        bbpd = 1'b1;
        repeat (8) begin
            coarse_before = coarse;
            fine_before   = fine;
            @(negedge clk);
            if (!handed && coarse != coarse_before) begin
                handed = 1'b1;
                check("handoff_up", coarse == 6'd11 && fine_before == 63 && fine == 6'd34,
                      $sformatf("coarse %0d fine %0d -> coarse %0d fine %0d, expected 10/63 -> 11/34",
                                coarse_before, fine_before, coarse, fine));
            end
        end
        if (!handed)
            check("handoff_up", 1'b0, "coarse never moved");
        settle();

        // Hand-off at the bottom lands on coarse - 1 and fine handoff - 1
        start_from(6'd10, 6'd1);
        handed = 1'b0;
        bbpd = 1'b0;
        repeat (8) begin
            coarse_before = coarse;
            fine_before   = fine;
            @(negedge clk);
            if (!handed && coarse != coarse_before) begin
                handed = 1'b1;
                check("handoff_down", coarse == 6'd9 && fine_before == 0 && fine == 6'd29,
                      $sformatf("coarse %0d fine %0d -> coarse %0d fine %0d, expected 10/0 -> 9/29",
                                coarse_before, fine_before, coarse, fine));
            end
        end
        if (!handed)
            check("handoff_down", 1'b0, "coarse never moved");
        settle();

        // The register sets the hand-off distance
        handoff = 6'd17;
        start_from(6'd40, 6'd63);
        decide(1'b1, 3);
        check("handoff_register", coarse == 6'd41 && fine == 6'd47,
              $sformatf("coarse %0d fine %0d, expected 41 and 47", coarse, fine));
        settle();
        handoff = 6'd30;

        // Both codes at an end clamp without wrapping
        start_from(6'd63, 6'd61);
        decide(1'b1, 16);
        check("clamp_top", coarse == 6'd63 && fine == 6'd63,
              $sformatf("coarse %0d fine %0d, expected 63 and 63", coarse, fine));
        settle();

        start_from(6'd0, 6'd2);
        decide(1'b0, 16);
        check("clamp_bottom", coarse == 6'd0 && fine == 6'd0,
              $sformatf("coarse %0d fine %0d, expected 0 and 0", coarse, fine));
        settle();

        // A zero hand-off register clamps and leaves coarse alone
        handoff = 6'd0;
        start_from(6'd10, 6'd62);
        decide(1'b1, 16);
        check("handoff_zero", coarse == 6'd10 && fine == 6'd63,
              $sformatf("coarse %0d fine %0d, expected 10 and 63", coarse, fine));
        settle();
        handoff = 6'd30;

        // The settling gear overrides both gain registers: one-code
        // proportional step and shift 4, so 64 decisions move 4 codes.
        gain_fast   = 8'hF2;
        gear_fast   = 1'b1;
        gear_settle = 1'b1;
        start_from(6'd10, 6'd20);
        decide(1'b1, 64);
        fine_high = fine;
        decide(1'b0, 2);
        fine_low = fine;
        check("settle_gear", fine_high == 25 && fine_low == 23,
              $sformatf("fine %0d after q = 1 and %0d after one q = 0, expected 25 and 23",
                        fine_high, fine_low));
        gear_fast   = 1'b0;
        gear_settle = 1'b0;
        settle();

        // A frozen filter drops the proportional step and holds the integral
        gain_slow = 8'h46;
        start_from(6'd10, 6'd20);
        decide(1'b1, 4);
        freeze = 1'b1;
        decide(1'b1, 64);
        fine_high = fine;
        decide(1'b0, 64);
        check("freeze", fine_high == 20 && fine == 20 && integral[20:15] == 6'd20,
              $sformatf("fine %0d and %0d, integral code %0d, expected 20", fine_high, fine,
                        integral[20:15]));
        freeze = 1'b0;
        gain_slow = 8'h06;
        settle();

        // Slow-gear hysteresis at shift 5: from 20.5 the base code rises
        // once the integral reaches 21.25 and falls once it drops below 20.75.
        gain_slow = 8'h05;
        start_from(6'd10, 6'd20);
        fine_before = fine;
        while (fine == 20 && integral < 21'd720896) begin
            fine_before = integral;
            decide(1'b1, 1);
        end
        check("hysteresis_rise", fine == 21 && integral == 21'd696320 && fine_before == 695296,
              $sformatf("fine %0d at integral %0d from %0d, expected 21 at 696320 (21.25) from 695296",
                        fine, integral, fine_before));
        while (fine == 21 && integral > 21'd655360) begin
            fine_before = integral;
            decide(1'b0, 1);
        end
        check("hysteresis_fall", fine == 20 && integral == 21'd678912 && fine_before == 679936,
              $sformatf("fine %0d at integral %0d from %0d, expected 20 at 678912 from 679936 (20.75)",
                        fine, integral, fine_before));
        settle();

        // An integral that alternates across a code boundary (20.875 and
        // 21.0 at shift 3) leaves the slow-gear code still, while the fast
        // and settling gears follow its integer part.
        for (int gear = 0; gear < 3; gear++) begin
            gain_slow   = 8'h03;
            gain_fast   = 8'h03;
            gear_fast   = gear == 1;
            gear_settle = gear == 2;
            start_from(6'd10, 6'd20);
            while (integral < (gear == 2 ? 21'd684032 : 21'd679936))
                decide(1'b1, 1);
            changes = 0;
            repeat (64) begin
                fine_before = fine;
                decide(1'b1, 1);
                changes += fine != fine_before;
                fine_before = fine;
                decide(1'b0, 1);
                changes += fine != fine_before;
            end
            if (gear == 0)
                check("hysteresis_holds_dither", changes == 0 && fine == 20,
                      $sformatf("%0d code changes in 128 decisions, fine %0d, expected none at 20",
                                changes, fine));
            else
                check(gear == 1 ? "fast_gear_follows" : "settle_gear_follows", changes >= 120,
                      $sformatf("%0d code changes in 128 decisions, expected at least 120", changes));
            settle();
        end
        gear_fast   = 1'b0;
        gear_settle = 1'b0;
        gain_fast   = 8'h02;

        // The PLL step gears clamp at a fine end and never hand off
        handoff = 6'd48;
        for (int gear = 1; gear < 3; gear++) begin
            gear_fast   = gear == 1;
            gear_settle = gear == 2;
            start_from(6'd10, 6'd62);
            decide(1'b1, 200);
            check(gear == 1 ? "fast_gear_clamps" : "settle_gear_clamps",
                  coarse == 6'd10 && fine == 6'd63 && integral == 21'h1FFFFF,
                  $sformatf("coarse %0d fine %0d integral %0h, expected 10, 63 and 1fffff",
                            coarse, fine, integral));
            settle();
        end
        gear_fast   = 1'b0;
        gear_settle = 1'b0;

        // After a hand-off the integral clamps for 256 cycles, so even at
        // shift 0 (one code a decision) the coarse code cannot step back.
        gain_slow = 8'h00;
        start_from(6'd10, 6'd62);
        bbpd  = 1'b1;
        cycle = 0;
        while (coarse == 6'd10 && cycle < 16) begin
            @(negedge clk);
            cycle++;
        end
        fine_before = fine;
        bbpd        = 1'b0;
        fine_low    = 63;
        cycle       = 0;
        while (coarse == 6'd11 && cycle < 1000) begin
            @(negedge clk);
            cycle++;
            if (coarse == 6'd11 && fine < fine_low)
                fine_low = fine;
        end
        check("handoff_hold", fine_before == 16 && fine_low == 0 && coarse == 6'd10 && cycle == 256,
              $sformatf("fine %0d after the hand-off, down to %0d, coarse %0d after %0d cycles, %s",
                        fine_before, fine_low, coarse, cycle, "expected 16, 0 and 10 after 256"));
        settle();

        // Random decisions at shift 0 with a hand-off register of 60, which
        // lands 4 codes from the other end: hand-offs come at least 256
        // cycles apart.
        gain_slow = 8'h00;
        handoff   = 6'd60;
        seed      = 7;
        start_from(6'd30, 6'd32);
        handoffs     = 0;
        last_handoff = -100000;
        closest      = 100000;
        for (cycle = 0; cycle < 20000; cycle++) begin
            coarse_before = coarse;
            decide($random(seed) & 1, 1);
            if (coarse != coarse_before) begin
                handoffs++;
                if (cycle - last_handoff < closest)
                    closest = cycle - last_handoff;
                last_handoff = cycle;
            end
        end
        check("handoff_spacing", handoffs >= 10 && closest >= 256,
              $sformatf("%0d hand-offs, the closest %0d cycles apart, expected 10 or more at least 256 apart",
                        handoffs, closest));
        handoff   = 6'd30;
        gain_slow = 8'h06;
        settle();

        // Disabled filter holds its codes
        start_from(6'd10, 6'd20);
        enable = 1'b0;
        decide(1'b1, 64);
        check("hold_disabled", coarse == 6'd10 && fine == 6'd20,
              $sformatf("coarse %0d fine %0d, expected 10 and 20", coarse, fine));

        finish_bench();
    end

endmodule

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

        // Disabled filter holds its codes
        start_from(6'd10, 6'd20);
        enable = 1'b0;
        decide(1'b1, 64);
        check("hold_disabled", coarse == 6'd10 && fine == 6'd20,
              $sformatf("coarse %0d fine %0d, expected 10 and 20", coarse, fine));

        finish_bench();
    end

endmodule

// ==============================================================================
// drift_replay.sv  qclk_drift driven from a stimulus file
// ==============================================================================

`timescale 1ps / 1ps

module drift_replay;

    localparam int PERIOD = 16000;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        load = 1'b0;
    logic        enable = 1'b0;
    logic        gear_fast = 1'b0;
    logic        gear_settle = 1'b0;
    logic        lock = 1'b0;
    logic        freeze = 1'b0;
    logic        bbpd = 1'b0;
    logic [5:0]  preset_coarse = 6'd32;
    logic [5:0]  preset_fine = 6'd32;
    logic [7:0]  gain_fast;
    logic [7:0]  gain_slow;
    logic [5:0]  handoff;
    logic [5:0]  coarse;
    logic [5:0]  fine;
    logic        decision;
    logic [20:0] integral;

    always #(PERIOD / 2) clk = ~clk;

    qclk_drift dut (
        .clk           (clk),
        .reset_n       (reset_n),
        .load          (load),
        .enable        (enable),
        .gear_fast     (gear_fast),
        .gear_settle   (gear_settle),
        .lock          (lock),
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
    // Replay
    // --------------------------------------------------------------------------

    // One stimulus line a cycle: load, preset coarse, preset fine, freeze,
    // enable, fast gear, settle gear, lock, bbpd. Inputs change on the falling
    // edge, and the outputs are printed just after the rising edge.
    string path;
    int    file;
    int    fields;
    int    cycle;
    int    values[9];

    initial begin
        if (!$value$plusargs("stimulus=%s", path)
                || !$value$plusargs("gain_fast=%d", gain_fast)
                || !$value$plusargs("gain_slow=%d", gain_slow)
                || !$value$plusargs("handoff=%d", handoff)) begin
            $display("ERROR missing plusarg");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR cannot open %s", path);
            $finish;
        end
        repeat (2) @(negedge clk);
        reset_n = 1'b1;
        cycle = 0;
        forever begin
            @(negedge clk);
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d\n", values[0], values[1], values[2],
                             values[3], values[4], values[5], values[6], values[7], values[8]);
            if (fields != 9)
                break;
            load          = values[0][0];
            preset_coarse = values[1][5:0];
            preset_fine   = values[2][5:0];
            freeze        = values[3][0];
            enable        = values[4][0];
            gear_fast     = values[5][0];
            gear_settle   = values[6][0];
            lock          = values[7][0];
            bbpd          = values[8][0];
            @(posedge clk);
            #1;
            $display("%0d %0d %0d %0d %0d", cycle, decision, integral, coarse, fine);
            cycle++;
        end
        $display("END cycles=%0d", cycle);
        $finish;
    end

endmodule

// ==============================================================================
// qclk_ctrl.sv  Control logic of the clock multiplier
// ==============================================================================

`timescale 1ps / 1ps

module qclk_ctrl #(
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
    input  logic       clk_ctl,
    input  logic       por_n,
    input  logic       bbpd,
    input  logic       sense,
    input  logic       div_clk,
    input  logic [7:0] count,
    input  logic       csb,
    input  logic       sclk,
    input  logic       sdi,

    output logic [5:0] coarse,
    output logic [5:0] fine,
    output logic       mode_high,
    output logic       osc_en,
    output logic       bias_en,
    output logic       inj_en1,
    output logic       inj_en2,
    output logic [1:0] width,
    output logic [4:0] skew2,
    output logic [3:0] trim,
    output logic       iq_swap,
    output logic       div_flip,
    output logic       cnt_gate,
    output logic       cnt_clr,
    output logic       lock,
    output logic [1:0] err
);

    // --------------------------------------------------------------------------
    // Reset release
    // --------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_ctl or negedge por_n) begin
        if (!por_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // div_clk runs only while the ring does, so its own domain releases
    // reset on its own edges.
    logic [1:0] div_reset_sync;
    logic       div_reset_n;

    always_ff @(posedge div_clk or negedge por_n) begin
        if (!por_n)
            div_reset_sync <= 2'b00;
        else
            div_reset_sync <= {div_reset_sync[0], 1'b1};
    end

    assign div_reset_n = div_reset_sync[1];

    // --------------------------------------------------------------------------
    // Registers
    // --------------------------------------------------------------------------

    logic       restart;
    logic       start;
    logic       mode_request;
    logic [5:0] preset_coarse;
    logic [5:0] preset_fine;
    logic [3:0] preset_trim;
    logic [4:0] skew_low;
    logic [4:0] skew_high;
    logic [7:0] gain_fast;
    logic [7:0] gain_slow;
    logic [5:0] handoff;
    logic [7:0] settle_wait;

    qclk_regs #(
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
        .PRESET_WAIT      (PRESET_WAIT)
    ) registers (
        .clk           (clk_ctl),
        .reset_n       (reset_n),
        .csb           (csb),
        .sclk          (sclk),
        .sdi           (sdi),
        .restart       (restart),
        .start         (start),
        .mode_high     (mode_request),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .width         (width),
        .trim          (preset_trim),
        .skew_low      (skew_low),
        .skew_high     (skew_high),
        .gain_fast     (gain_fast),
        .gain_slow     (gain_slow),
        .handoff       (handoff),
        .settle_wait   (settle_wait)
    );

    // --------------------------------------------------------------------------
    // Sense synchroniser
    // --------------------------------------------------------------------------

    logic [1:0] sense_sync;

    always_ff @(posedge clk_ctl or negedge reset_n) begin
        if (!reset_n)
            sense_sync <= 2'b00;
        else
            sense_sync <= {sense_sync[0], sense};
    end

    // --------------------------------------------------------------------------
    // Divided edges a cycle
    // --------------------------------------------------------------------------

    // A Gray count of div_clk edges crosses into clk_ctl, where the
    // difference of two samples gives the edges of one cycle (four in lock).
    logic [2:0] edge_count;
    logic [2:0] edge_gray;
    logic [2:0] gray_meta;
    logic [2:0] gray_sync;
    logic [2:0] edge_binary;
    logic [2:0] edge_last;
    logic [2:0] edges;

    always_ff @(posedge div_clk or negedge div_reset_n) begin
        if (!div_reset_n) begin
            edge_count <= 3'd0;
            edge_gray  <= 3'd0;
        end else begin
            edge_count <= edge_count + 3'd1;
            edge_gray  <= (edge_count + 3'd1) ^ ((edge_count + 3'd1) >> 1);
        end
    end

    assign edge_binary = {gray_sync[2], gray_sync[2] ^ gray_sync[1],
                          gray_sync[2] ^ gray_sync[1] ^ gray_sync[0]};

    always_ff @(posedge clk_ctl or negedge reset_n) begin
        if (!reset_n) begin
            gray_meta <= 3'd0;
            gray_sync <= 3'd0;
            edge_last <= 3'd0;
            edges     <= 3'd0;
        end else begin
            gray_meta <= edge_gray;
            gray_sync <= gray_meta;
            edge_last <= edge_binary;
            edges     <= edge_binary - edge_last;
        end
    end

    // --------------------------------------------------------------------------
    // Reference watchdog
    // --------------------------------------------------------------------------

    // clk_ctl stops with the reference, so the watchdog runs on div_clk. A
    // toggle of clk_ctl that stays still for 8 divided edges marks the
    // reference lost. The flag clears only once clk_ctl has seen it and the
    // toggle runs again, so the restart is never missed.
    logic       ctl_toggle;
    logic [1:0] lost_sync;
    logic       lost_seen;
    logic [2:0] toggle_sync;
    logic [1:0] seen_sync;
    logic [2:0] idle_edges;
    logic       armed;
    logic       ref_lost;

    always_ff @(posedge clk_ctl or negedge reset_n) begin
        if (!reset_n) begin
            ctl_toggle <= 1'b0;
            lost_sync  <= 2'b00;
        end else begin
            ctl_toggle <= !ctl_toggle;
            lost_sync  <= {lost_sync[0], ref_lost};
        end
    end

    assign lost_seen = lost_sync[1];

    // The watchdog arms at the first toggle it sees, because clk_ctl leaves
    // reset two cycles (eight divided edges) after por_n.
    always_ff @(posedge div_clk or negedge div_reset_n) begin
        if (!div_reset_n) begin
            toggle_sync <= 3'b000;
            seen_sync   <= 2'b00;
            idle_edges  <= 3'd0;
            armed       <= 1'b0;
            ref_lost    <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ctl_toggle};
            seen_sync   <= {seen_sync[0], lost_seen};
            if (toggle_sync[2] != toggle_sync[1]) begin
                idle_edges <= 3'd0;
                armed      <= 1'b1;
                if (seen_sync[1])
                    ref_lost <= 1'b0;
            end else if (!armed)
                idle_edges <= 3'd0;
            else if (idle_edges != 3'd7)
                idle_edges <= idle_edges + 3'd1;
            else
                ref_lost <= 1'b1;
        end
    end

    // --------------------------------------------------------------------------
    // Sequencer
    // --------------------------------------------------------------------------

    logic        decision;
    logic [20:0] integral;
    logic        filter_load;
    logic [5:0]  load_coarse;
    logic [5:0]  load_fine;
    logic        filter_enable;
    logic        filter_freeze;
    logic        gear_fast;
    logic        gear_settle;
    logic        sequence_lock;
    logic [1:0]  sequence_err;

    qclk_seq #(
        .PRESET_MODE_HIGH (PRESET_MODE_HIGH),
        .PRESET_RUNNING   (PRESET_RUNNING),
        .PRESET_COARSE    (PRESET_COARSE),
        .PRESET_FINE      (PRESET_FINE),
        .PRESET_TRIM      (PRESET_TRIM),
        .PRESET_SKEW_LOW  (PRESET_SKEW_LOW),
        .PRESET_SKEW_HIGH (PRESET_SKEW_HIGH)
    ) sequencer (
        .clk           (clk_ctl),
        .reset_n       (reset_n),
        .start         (start),
        .restart       (restart),
        .mode_request  (mode_request),
        .settle_wait   (settle_wait),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .preset_trim   (preset_trim),
        .skew_low      (skew_low),
        .skew_high     (skew_high),
        .handoff       (handoff),
        .decision      (decision),
        .integral      (integral),
        .coarse        (coarse),
        .fine          (fine),
        .sense         (sense_sync[1]),
        .edges         (edges),
        .count         (count),
        .ref_lost      (lost_seen),
        .mode_high     (mode_high),
        .bias_en       (bias_en),
        .osc_en        (osc_en),
        .inj_en1       (inj_en1),
        .inj_en2       (inj_en2),
        .iq_swap       (iq_swap),
        .cnt_gate      (cnt_gate),
        .cnt_clr       (cnt_clr),
        .trim          (trim),
        .skew          (skew2),
        .filter_load   (filter_load),
        .load_coarse   (load_coarse),
        .load_fine     (load_fine),
        .filter_enable (filter_enable),
        .filter_freeze (filter_freeze),
        .gear_fast     (gear_fast),
        .gear_settle   (gear_settle),
        .lock          (sequence_lock),
        .err           (sequence_err)
    );

    // --------------------------------------------------------------------------
    // Drift filter
    // --------------------------------------------------------------------------

    qclk_drift #(
        .PRESET_COARSE (PRESET_COARSE),
        .PRESET_FINE   (PRESET_FINE)
    ) drift (
        .clk           (clk_ctl),
        .reset_n       (reset_n),
        .load          (filter_load),
        .enable        (filter_enable),
        .gear_fast     (gear_fast),
        .gear_settle   (gear_settle),
        .freeze        (filter_freeze),
        .bbpd          (bbpd),
        .preset_coarse (load_coarse),
        .preset_fine   (load_fine),
        .gain_fast     (gain_fast),
        .gain_slow     (gain_slow),
        .handoff       (handoff),
        .coarse        (coarse),
        .fine          (fine),
        .decision      (decision),
        .integral      (integral)
    );

    // --------------------------------------------------------------------------
    // Status
    // --------------------------------------------------------------------------

    // The watchdog flag acts on lock and err at once, because clk_ctl, and
    // with it the sequencer, stands still while the reference is lost. Its
    // copy in clk_ctl holds them until the sequencer has cleared lock.
    assign lock     = sequence_lock && !ref_lost && !lost_seen;
    assign err      = (ref_lost || lost_seen) ? 2'd2 : sequence_err;
    assign div_flip = 1'b0;

endmodule

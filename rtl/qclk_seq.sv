// ==============================================================================
// qclk_seq.sv  Start-up sequencer from preset codes
// ==============================================================================

`timescale 1ps / 1ps

module qclk_seq #(
    parameter logic PRESET_MODE_HIGH = 1'b1,
    parameter logic PRESET_RUNNING   = 1'b0
) (
    input  logic       clk,
    input  logic       reset_n,

    input  logic       start,
    input  logic       mode_request,
    input  logic [7:0] settle_wait,

    output logic       mode_high,
    output logic       bias_en,
    output logic       osc_en,
    output logic       inj_en,
    output logic       filter_load,
    output logic       filter_enable
);

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        SETTLE = 2'd1,
        TRACK  = 2'd2
    } state_t;

    state_t     state;
    logic [7:0] settle_count;

    // --------------------------------------------------------------------------
    // States
    // --------------------------------------------------------------------------

    // inj_en rises settle_wait cycles after osc_en (at least one). A mode
    // change while running drops injection at once, reloads the preset codes
    // and waits again.
    //
    // PRESET_RUNNING = 1 resets into SETTLE with bias and oscillator already
    // on, for transistor runs that start from a ring in oscillation. Injection
    // then rises settle_wait cycles after reset release.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= PRESET_RUNNING ? SETTLE : IDLE;
            settle_count <= PRESET_RUNNING ? 8'd1 : 8'd0;
            mode_high    <= PRESET_MODE_HIGH;
            bias_en      <= PRESET_RUNNING;
            osc_en       <= PRESET_RUNNING;
            inj_en       <= 1'b0;
        end else if (!start) begin
            state        <= IDLE;
            settle_count <= 8'd0;
            mode_high    <= mode_request;
            bias_en      <= 1'b0;
            osc_en       <= 1'b0;
            inj_en       <= 1'b0;
        end else if (state == IDLE || mode_high != mode_request) begin
            state        <= SETTLE;
            settle_count <= 8'd1;
            mode_high    <= mode_request;
            bias_en      <= 1'b1;
            osc_en       <= 1'b1;
            inj_en       <= 1'b0;
        end else if (state == SETTLE) begin
            if (settle_count >= settle_wait) begin
                state  <= TRACK;
                inj_en <= 1'b1;
            end else
                settle_count <= settle_count + 8'd1;
        end
    end

    assign filter_load   = (state != TRACK);
    assign filter_enable = (state == TRACK);

endmodule

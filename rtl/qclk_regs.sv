// ==============================================================================
// qclk_regs.sv  Oversampled serial write port and register file
// ==============================================================================

`timescale 1ps / 1ps

module qclk_regs #(
    parameter logic       PRESET_START     = 1'b1,
    parameter logic       PRESET_MODE_HIGH = 1'b1,
    parameter logic [5:0] PRESET_COARSE    = 6'd32,
    parameter logic [5:0] PRESET_FINE      = 6'd32,
    parameter logic [1:0] PRESET_WIDTH     = 2'd1,
    parameter logic [3:0] PRESET_TRIM      = 4'd8,
    parameter logic [4:0] PRESET_SKEW_LOW  = 5'd0,
    parameter logic [4:0] PRESET_SKEW_HIGH = 5'd0,
    parameter logic [7:0] PRESET_GAIN_FAST = 8'hC3,
    parameter logic [7:0] PRESET_GAIN_SLOW = 8'h07,    // shift 7, no proportional step
    parameter logic [5:0] PRESET_HANDOFF   = 6'd48,    // fine codes a coarse step, 44 to 52 over the corners
    parameter logic [7:0] PRESET_WAIT      = 8'd7      // 112 ns of free running before the sense step
) (
    input  logic       clk,
    input  logic       reset_n,

    input  logic       csb,
    input  logic       sclk,
    input  logic       sdi,

    output logic       restart,
    output logic       start,
    output logic       mode_high,
    output logic [5:0] preset_coarse,
    output logic [5:0] preset_fine,
    output logic [1:0] width,
    output logic [3:0] trim,
    output logic [4:0] skew_low,
    output logic [4:0] skew_high,
    output logic [7:0] gain_fast,
    output logic [7:0] gain_slow,
    output logic [5:0] handoff,
    output logic [7:0] settle_wait
);

    // --------------------------------------------------------------------------
    // Address map
    // --------------------------------------------------------------------------

    localparam logic [3:0] ADDRESS_CONTROL   = 4'h0;
    localparam logic [3:0] ADDRESS_COARSE    = 4'h1;
    localparam logic [3:0] ADDRESS_FINE      = 4'h2;
    localparam logic [3:0] ADDRESS_WIDTH     = 4'h3;
    localparam logic [3:0] ADDRESS_TRIM      = 4'h4;
    localparam logic [3:0] ADDRESS_SKEW_LOW  = 4'h5;
    localparam logic [3:0] ADDRESS_SKEW_HIGH = 4'h6;
    localparam logic [3:0] ADDRESS_GAIN_FAST = 4'h7;
    localparam logic [3:0] ADDRESS_GAIN_SLOW = 4'h8;
    localparam logic [3:0] ADDRESS_HANDOFF   = 4'h9;
    localparam logic [3:0] ADDRESS_WAIT      = 4'hA;

    // --------------------------------------------------------------------------
    // Synchronisers
    // --------------------------------------------------------------------------

    // Two stages against metastability, a third to find the edges. The pins
    // share one pipeline depth, so sdi keeps its place against sclk.
    logic [2:0] csb_sync;
    logic [2:0] sclk_sync;
    logic [1:0] sdi_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            csb_sync  <= 3'b111;
            sclk_sync <= 3'b000;
            sdi_sync  <= 2'b00;
        end else begin
            csb_sync  <= {csb_sync[1:0], csb};
            sclk_sync <= {sclk_sync[1:0], sclk};
            sdi_sync  <= {sdi_sync[0], sdi};
        end
    end

    logic selected;
    logic sclk_rise;
    logic frame_end;

    assign selected  = ~csb_sync[1];
    assign sclk_rise = sclk_sync[1] & ~sclk_sync[2];
    assign frame_end = csb_sync[1] & ~csb_sync[2];

    // --------------------------------------------------------------------------
    // Frame shift register
    // --------------------------------------------------------------------------

    logic [15:0] frame;
    logic [4:0]  bit_count;

    // The count stops at 17, so a frame of any length other than 16 is dropped.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            frame     <= 16'h0000;
            bit_count <= 5'd0;
        end else if (!selected) begin
            bit_count <= 5'd0;
        end else if (sclk_rise) begin
            frame <= {frame[14:0], sdi_sync[1]};
            if (bit_count != 5'd17)
                bit_count <= bit_count + 5'd1;
        end
    end

    logic       write;
    logic [3:0] address;
    logic [7:0] data;

    // Bits 11:8 are reserved and must be zero. A frame with any of them set
    // is dropped, so that a later command cannot be taken for a write.
    assign address = frame[15:12];
    assign data    = frame[7:0];
    assign write   = frame_end && (bit_count == 5'd16) && (frame[11:8] == 4'h0);

    // --------------------------------------------------------------------------
    // Register file
    // --------------------------------------------------------------------------

    // Every write to the control register restarts acquisition, so that a
    // search that ended in an error can be repeated without a reset.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            restart <= 1'b0;
        else
            restart <= write && address == ADDRESS_CONTROL;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start         <= PRESET_START;
            mode_high     <= PRESET_MODE_HIGH;
            preset_coarse <= PRESET_COARSE;
            preset_fine   <= PRESET_FINE;
            width         <= PRESET_WIDTH;
            trim          <= PRESET_TRIM;
            skew_low      <= PRESET_SKEW_LOW;
            skew_high     <= PRESET_SKEW_HIGH;
            gain_fast     <= PRESET_GAIN_FAST;
            gain_slow     <= PRESET_GAIN_SLOW;
            handoff       <= PRESET_HANDOFF;
            settle_wait   <= PRESET_WAIT;
        end else if (write) begin
            case (address)
                ADDRESS_CONTROL:   {mode_high, start} <= data[1:0];
                ADDRESS_COARSE:    preset_coarse      <= data[5:0];
                ADDRESS_FINE:      preset_fine        <= data[5:0];
                ADDRESS_WIDTH:     width              <= data[1:0];
                ADDRESS_TRIM:      trim               <= data[3:0];
                ADDRESS_SKEW_LOW:  skew_low           <= data[4:0];
                ADDRESS_SKEW_HIGH: skew_high          <= data[4:0];
                ADDRESS_GAIN_FAST: gain_fast          <= data;
                ADDRESS_GAIN_SLOW: gain_slow          <= data;
                ADDRESS_HANDOFF:   handoff            <= data[5:0];
                ADDRESS_WAIT:      settle_wait        <= data;
                default: ;
            endcase
        end
    end

endmodule

// ==============================================================================
// qclk_drift.sv  Bang-bang drift filter on the fine and coarse codes
// ==============================================================================

`timescale 1ps / 1ps

module qclk_drift #(
    parameter logic [5:0] PRESET_COARSE = 6'd32,
    parameter logic [5:0] PRESET_FINE   = 6'd32
) (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        load,
    input  logic        enable,
    input  logic        gear_fast,
    input  logic        gear_settle,
    input  logic        freeze,
    input  logic        bbpd,

    input  logic [5:0]  preset_coarse,
    input  logic [5:0]  preset_fine,
    input  logic [7:0]  gain_fast,
    input  logic [7:0]  gain_slow,
    input  logic [5:0]  handoff,

    output logic [5:0]  coarse,
    output logic [5:0]  fine,
    output logic        decision,
    output logic [20:0] integral
);

    // The fraction has 15 bits, so every 4-bit shift code gives a nonzero step.
    localparam int FRACTION = 15;
    localparam int WIDTH    = 6 + FRACTION;

    // The settling gear of the PLL step takes a one-code proportional step,
    // so that a mixed run of decisions leaves the integral within one code
    // of the zero-drift code.
    localparam logic [3:0] SETTLE_SHIFT        = 4'd4;
    localparam logic [3:0] SETTLE_PROPORTIONAL = 4'd1;

    // --------------------------------------------------------------------------
    // Decision
    // --------------------------------------------------------------------------

    // One flop only, unlike the other inputs. bbpd is clocked by ref_late
    // and settles half a reference period before this edge, so it is never
    // sampled while it moves. q = 1 means the ring runs fast, and a higher
    // fine code (more capacitance) slows it.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            decision <= 1'b0;
        else
            decision <= bbpd;
    end

    // --------------------------------------------------------------------------
    // Gains
    // --------------------------------------------------------------------------

    // A gain register holds the integral shift in bits 3:0 and the
    // proportional step, in fine steps, in bits 7:4. The integral path adds
    // 2^-shift of a fine step (83 ppm) per decision. With injection on, the
    // ring phase follows a frequency error within the injection bandwidth
    // (over 10 MHz), so the drift loop is first order and needs no
    // proportional step. Taking one fine step of error as a full decision,
    // its bandwidth is 62.5 MHz * 2^-shift / 2pi, 78 kHz at the slow default
    // shift of 7. The model reads up to about 1.3 times that where injection
    // is weak, and shift 6 came out just above the specification's 200 kHz
    // in the low mode at ss, so the slow shift must stay at 7 or more.
    logic [3:0] shift;
    logic [3:0] proportional;

    assign shift        = gear_settle ? SETTLE_SHIFT
                        : gear_fast   ? gain_fast[3:0]
                        :               gain_slow[3:0];
    assign proportional = gear_settle ? SETTLE_PROPORTIONAL
                        : gear_fast   ? gain_fast[7:4]
                        :               gain_slow[7:4];

    // --------------------------------------------------------------------------
    // Integral path and hand-off
    // --------------------------------------------------------------------------

    logic             slow;
    logic [WIDTH:0]   step;
    logic [WIDTH:0]   raised;
    logic [WIDTH:0]   lowered;
    logic [WIDTH:0]   shift_back;
    logic [WIDTH-1:0] integral_next;
    logic [5:0]       coarse_next;

    assign slow       = !gear_fast && !gear_settle;
    assign step       = ((WIDTH + 1)'(1) << FRACTION) >> shift;
    assign raised     = {1'b0, integral} + step;
    assign lowered    = {1'b0, integral} - step;
    assign shift_back = {1'b0, handoff, {FRACTION{1'b0}}};

    // A step past either end of the fine range in the slow gear moves the
    // coarse code one step the same way and lands the fine code the hand-off
    // register back from where it would have gone (64 - handoff or
    // handoff - 1), so a step back needs 64 - handoff codes of travel. The
    // PLL step gears, a zero hand-off register, a coarse code at its own end
    // and the hold after a hand-off all clamp instead.
    localparam logic [7:0] HANDOFF_HOLD = 8'd255;

    logic [7:0] hold;
    logic       carry;
    logic       borrow;
    logic       hand_up;
    logic       hand_down;

    assign carry     = raised[WIDTH];
    assign borrow    = lowered[WIDTH];
    assign hand_up   = slow && hold == 8'd0 && decision && carry && coarse != 6'd63 && handoff != 6'd0;
    assign hand_down = slow && hold == 8'd0 && !decision && borrow && coarse != 6'd0 && handoff != 6'd0;

    assign integral_next = hand_up   ? WIDTH'(raised - shift_back)
                         : hand_down ? WIDTH'(lowered + shift_back)
                         : decision  ? (carry  ? {WIDTH{1'b1}} : WIDTH'(raised))
                         :             (borrow ? {WIDTH{1'b0}} : WIDTH'(lowered));

    assign coarse_next = hand_up   ? coarse + 6'd1
                       : hand_down ? coarse - 6'd1
                       :             coarse;

    // --------------------------------------------------------------------------
    // Base code with hysteresis
    // --------------------------------------------------------------------------

    // In the slow gear the base code follows the integral only once the
    // integral lies a quarter code outside the base code's own span, so
    // that the fine code stops toggling inside the injection bandwidth.
    localparam logic [WIDTH:0] QUARTER = (WIDTH + 1)'(1) << (FRACTION - 2);

    logic [5:0]     held;
    logic [5:0]     base_next;
    logic [WIDTH:0] held_floor;
    logic [WIDTH:0] held_ceiling;
    logic           outside;

    assign held_floor   = {1'b0, held, {FRACTION{1'b0}}};
    assign held_ceiling = {1'b0, held, {FRACTION{1'b0}}} + ((WIDTH + 1)'(1) << FRACTION) + QUARTER;
    assign outside      = {1'b0, integral_next} + QUARTER < held_floor
                       || {1'b0, integral_next} >= held_ceiling;
    assign base_next    = (!slow || outside) ? integral_next[WIDTH-1:FRACTION] : held;

    // --------------------------------------------------------------------------
    // Proportional step and output codes
    // --------------------------------------------------------------------------

    logic signed [7:0] base;
    logic signed [7:0] target;
    logic [5:0]        fine_next;

    assign base      = $signed({2'b00, base_next});
    assign target    = decision ? base + $signed({4'b0000, proportional})
                                : base - $signed({4'b0000, proportional});
    assign fine_next = (target < 0)  ? 6'd0
                     : (target > 63) ? 6'd63
                     :                 6'(target);

    // The fraction loads at one half, so the first step either way takes the
    // same number of decisions. A frozen filter holds its integral and drops
    // the proportional step.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            integral <= {PRESET_FINE, 1'b1, {(FRACTION - 1){1'b0}}};
            coarse   <= PRESET_COARSE;
            fine     <= PRESET_FINE;
            held     <= PRESET_FINE;
            hold     <= 8'd0;
        end else if (load) begin
            integral <= {preset_fine, 1'b1, {(FRACTION - 1){1'b0}}};
            coarse   <= preset_coarse;
            fine     <= preset_fine;
            held     <= preset_fine;
            hold     <= 8'd0;
        end else if (freeze) begin
            fine     <= integral[WIDTH-1:FRACTION];
            held     <= integral[WIDTH-1:FRACTION];
        end else if (enable) begin
            integral <= integral_next;
            coarse   <= coarse_next;
            fine     <= fine_next;
            held     <= base_next;
            hold     <= (hand_up || hand_down) ? HANDOFF_HOLD
                      : hold != 8'd0           ? hold - 8'd1
                      :                          hold;
        end
    end

endmodule

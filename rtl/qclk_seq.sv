// ==============================================================================
// qclk_seq.sv  Start-up sequencer, band search and lock detection
// ==============================================================================

`timescale 1ps / 1ps

module qclk_seq #(
    parameter logic       PRESET_MODE_HIGH = 1'b1,
    parameter logic       PRESET_RUNNING   = 1'b0,
    parameter logic [5:0] PRESET_COARSE    = 6'd32,
    parameter logic [5:0] PRESET_FINE      = 6'd32,
    parameter logic [3:0] PRESET_TRIM      = 4'd8,
    parameter logic [4:0] PRESET_SKEW_LOW  = 5'd0,
    parameter logic [4:0] PRESET_SKEW_HIGH = 5'd0
) (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        start,
    input  logic        restart,
    input  logic        mode_request,
    input  logic [7:0]  settle_wait,
    input  logic [5:0]  preset_coarse,
    input  logic [5:0]  preset_fine,
    input  logic [3:0]  preset_trim,
    input  logic [4:0]  skew_low,
    input  logic [4:0]  skew_high,
    input  logic [5:0]  handoff,

    input  logic        decision,
    input  logic [20:0] integral,
    input  logic [5:0]  coarse,
    input  logic [5:0]  fine,
    input  logic        sense,
    input  logic [2:0]  edges,
    input  logic [7:0]  count,
    input  logic        ref_lost,

    output logic        mode_high,
    output logic        bias_en,
    output logic        osc_en,
    output logic        inj_en1,
    output logic        inj_en2,
    output logic        iq_swap,
    output logic        cnt_gate,
    output logic        cnt_clr,
    output logic [3:0]  trim,
    output logic [4:0]  skew,

    output logic        filter_load,
    output logic [5:0]  load_coarse,
    output logic [5:0]  load_fine,
    output logic        filter_enable,
    output logic        filter_freeze,
    output logic        gear_fast,
    output logic        gear_settle,

    output logic        lock,
    output logic [1:0]  err
);

    // --------------------------------------------------------------------------
    // Constants
    // --------------------------------------------------------------------------

    // One gated window of 128 reference periods (32 cycles) counts the
    // cml_div2 output: 1536 (high) or 1152 (low) at the target. The counter
    // wraps at 256, so its bit 7 is synchronised and its falls are counted
    // while the gate is open. The window is contiguous, so the count is
    // within one count of the truth, where eight short windows summed could
    // be eight off for a ring close to a multiple of the reference.
    localparam logic [11:0] TARGET_HIGH = 12'd1536;
    localparam logic [11:0] TARGET_LOW  = 12'd1152;

    // The gate opens three cycles into a trial, once the new code has
    // reached the bank and the fall of bit 7 at the clear has passed the
    // synchroniser. The count is read three cycles after the gate closes.
    localparam logic [7:0]  GATE_OPEN   = 8'd3;
    localparam logic [7:0]  GATE_CLOSE  = 8'd35;
    localparam logic [7:0]  SAMPLE      = 8'd38;

    localparam logic [1:0]  ERR_NONE     = 2'd0;
    localparam logic [1:0]  ERR_NO_BAND  = 2'd1;
    localparam logic [1:0]  ERR_LOST     = 2'd2;
    localparam logic [1:0]  ERR_NO_RING  = 2'd3;

    localparam logic [7:0]  ACQUIRE_WINDOW = 8'd31;
    localparam logic [7:0]  SETTLE_WINDOW  = 8'd31;
    localparam logic [7:0]  LOCK_WINDOW    = 8'd128;
    localparam logic [6:0]  MIXED          = 7'd4;
    localparam logic [5:0]  ACQUIRE_TRIES  = 6'd32;
    localparam logic [5:0]  SETTLE_TRIES   = 6'd16;
    localparam logic [20:0] ONE_CODE       = 21'd1 << 15;

    // A calibration step waits 4 cycles (four time constants at the 10 MHz
    // floor of the injection bandwidth) for the ring to settle and then
    // reads 4 decisions.
    localparam logic [7:0]  STEP_LAST      = 8'd7;
    localparam logic [7:0]  STEP_READ      = 8'd4;
    localparam logic [3:0]  STEP_READS     = 4'(STEP_LAST - STEP_READ + 1);

    typedef enum logic [3:0] {
        IDLE     = 4'd0,
        WAIT     = 4'd1,
        SENSE    = 4'd2,
        SEARCH   = 4'd3,
        ACQUIRE  = 4'd4,
        SETTLE   = 4'd5,
        TRIM     = 4'd6,
        SKEW     = 4'd7,
        TRACK    = 4'd8,
        FAIL     = 4'd9,
        RUN_WAIT = 4'd10
    } state_t;

    state_t state;

    // --------------------------------------------------------------------------
    // Shared conditions
    // --------------------------------------------------------------------------

    logic [11:0] target;
    logic [11:0] tolerance;
    logic [4:0]  skew_preset;
    logic [4:0]  skew_start;
    logic        codes_at_end;
    logic        fine_top;
    logic        fine_bottom;

    assign target       = mode_high ? TARGET_HIGH : TARGET_LOW;
    assign tolerance    = target >> 8;
    assign skew_preset  = mode_high ? skew_high : skew_low;
    assign skew_start   = !iq_swap                 ? skew_preset
                        : skew_preset == 5'b10000  ? 5'b01111
                        :                            5'd0 - skew_preset;
    assign codes_at_end = (coarse == 6'd63 && fine == 6'd63) || (coarse == 6'd0 && fine == 6'd0);

    // integral path held at a fine end by one-sided decisions
    assign fine_top     = decision && integral[20:15] == 6'd63;
    assign fine_bottom  = !decision && integral[20:15] == 6'd0;

    function automatic logic [11:0] distance(input logic [11:0] sum, input logic [11:0] aim);
        return (sum > aim) ? sum - aim : aim - sum;
    endfunction

    // --------------------------------------------------------------------------
    // Working registers
    // --------------------------------------------------------------------------

    logic [7:0]  timer;
    logic        last_decision;
    logic [6:0]  transitions;
    logic [5:0]  tries;
    logic        pinned;
    logic        top_pinned;
    logic        bottom_pinned;
    logic        top_before;
    logic        bottom_before;
    logic        recentred;
    logic        mode_step;
    logic [20:0] integral_low;
    logic [20:0] integral_high;
    logic [10:0] fine_sum;
    logic        mixed_before;
    logic [5:0]  fine_mean;

    // band search
    logic [5:0]  search_code;
    logic [2:0]  search_bit;
    logic        search_final;
    logic [3:0]  wraps;
    logic [1:0]  top_sync;
    logic        top_last;
    logic [5:0]  trial;
    logic [5:0]  kept_code;
    logic [11:0] kept_distance;

    // calibration and lock window
    logic        first_step;
    logic        side;
    logic [3:0]  ones;
    logic        bad_edges;
    logic [7:0]  since_zero;
    logic [7:0]  since_one;
    logic [7:0]  clean;

    logic [3:0]  ones_next;
    logic        all_one;
    logic        all_zero;
    logic        step_on;
    logic [3:0]  wraps_next;
    logic [11:0] sum_next;
    logic        fast;
    logic [11:0] trial_distance;
    logic [20:0] spread;

    assign ones_next      = ones + {3'b000, decision};
    assign all_one        = ones_next == STEP_READS;
    assign all_zero       = ones_next == 4'd0;
    assign step_on        = first_step ? (all_one || all_zero)
                                       : (side ? all_one : all_zero);
    assign wraps_next     = wraps + {3'd0, top_last && !top_sync[1] && wraps != 4'hF};
    assign sum_next       = {wraps_next, count};
    assign fast           = sum_next > target;
    assign trial_distance = distance(sum_next, target);
    assign spread         = integral_high - integral_low;

    // Two PLL step windows in a row spent at a fine end re-centre once: one
    // coarse step the way the decisions push, and the fine code moved back
    // by the hand-off register. A single window is not enough, because the
    // integral path overshoots to an end for a window or so from a start
    // far from the zero-drift code.
    logic       recentre_up;
    logic       recentre_down;
    logic [5:0] recentre_coarse;
    logic [5:0] recentre_fine;

    assign recentre_up     = !recentred && handoff != 6'd0 && coarse != 6'd63
                             && top_before && top_pinned && fine_top;
    assign recentre_down   = !recentred && handoff != 6'd0 && coarse != 6'd0
                             && bottom_before && bottom_pinned && fine_bottom;
    assign recentre_coarse = recentre_up ? coarse + 6'd1 : coarse - 6'd1;
    assign recentre_fine   = recentre_up ? 6'd63 - handoff : handoff;

    // mean of the 32 fine codes of an acquisition window, rounded
    logic [10:0] fine_rounded;

    assign fine_rounded = fine_sum + 11'd16;
    assign fine_mean    = fine_rounded[10:5];

    // Cycles since the last decision of each value and cycles in a row with
    // four divided edges, each held at 255, for the sliding lock window
    logic [7:0] since_zero_next;
    logic [7:0] since_one_next;
    logic [7:0] clean_next;

    assign since_zero_next = !decision ? 8'd0 : (since_zero == 8'hFF ? since_zero : since_zero + 8'd1);
    assign since_one_next  = decision  ? 8'd0 : (since_one == 8'hFF ? since_one : since_one + 8'd1);
    assign clean_next      = edges != 3'd4 ? 8'd0 : (clean == 8'hFF ? clean : clean + 8'd1);

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------

    // q = 1 means the divided edge leads ref_late. The trim then lowers the
    // delay of ref_late, and the port 2 skew delays the port 2 pulse.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= PRESET_RUNNING ? RUN_WAIT : IDLE;
            mode_high     <= PRESET_MODE_HIGH;
            bias_en       <= PRESET_RUNNING;
            osc_en        <= PRESET_RUNNING;
            inj_en1       <= 1'b0;
            inj_en2       <= 1'b0;
            iq_swap       <= 1'b0;
            cnt_gate      <= 1'b0;
            cnt_clr       <= 1'b1;
            trim          <= PRESET_TRIM;
            skew          <= PRESET_MODE_HIGH ? PRESET_SKEW_HIGH : PRESET_SKEW_LOW;
            filter_load   <= 1'b1;
            load_coarse   <= PRESET_COARSE;
            load_fine     <= PRESET_FINE;
            filter_enable <= 1'b0;
            filter_freeze <= 1'b0;
            gear_fast     <= 1'b0;
            gear_settle   <= 1'b0;
            lock          <= 1'b0;
            err           <= ERR_NONE;
            timer         <= PRESET_RUNNING ? 8'd1 : 8'd0;
            last_decision <= 1'b0;
            transitions   <= 7'd0;
            tries         <= 6'd0;
            pinned        <= 1'b1;
            top_pinned    <= 1'b1;
            bottom_pinned <= 1'b1;
            top_before    <= 1'b0;
            bottom_before <= 1'b0;
            recentred     <= 1'b0;
            mode_step     <= 1'b0;
            integral_low  <= 21'd0;
            integral_high <= 21'd0;
            fine_sum      <= 11'd0;
            mixed_before  <= 1'b0;
            search_code   <= 6'd0;
            search_bit    <= 3'd5;
            search_final  <= 1'b0;
            wraps         <= 4'd0;
            top_sync      <= 2'b00;
            top_last      <= 1'b0;
            trial         <= 6'd32;
            kept_code     <= 6'd0;
            kept_distance <= 12'd0;
            first_step    <= 1'b1;
            side          <= 1'b0;
            ones          <= 4'd0;
            bad_edges     <= 1'b0;
            since_zero    <= 8'hFF;
            since_one     <= 8'hFF;
            clean         <= 8'd0;
        end else begin
            last_decision <= decision;
            top_sync      <= {top_sync[0], count[7]};
            top_last      <= top_sync[1];

            // stop
            if (!start) begin
                state         <= IDLE;
                mode_high     <= mode_request;
                mode_step     <= 1'b0;
                bias_en       <= 1'b0;
                osc_en        <= 1'b0;
                inj_en1       <= 1'b0;
                inj_en2       <= 1'b0;
                cnt_gate      <= 1'b0;
                cnt_clr       <= 1'b1;
                trim          <= preset_trim;
                skew          <= skew_preset;
                filter_load   <= 1'b1;
                load_coarse   <= preset_coarse;
                load_fine     <= preset_fine;
                filter_enable <= 1'b0;
                filter_freeze <= 1'b0;
                gear_fast     <= 1'b0;
                gear_settle   <= 1'b0;
                lock          <= 1'b0;
                err           <= ERR_NONE;

            // A mode change turns injection off one cycle ahead of the new
            // mode, so that the ring never injects in the new mode on the
            // old codes. The preset codes reach the bank on the next edge,
            // together with the mode.
            end else if (mode_high != mode_request && !mode_step) begin
                mode_step     <= 1'b1;
                inj_en1       <= 1'b0;
                inj_en2       <= 1'b0;
                cnt_gate      <= 1'b0;
                cnt_clr       <= 1'b1;
                filter_load   <= 1'b1;
                load_coarse   <= preset_coarse;
                load_fine     <= preset_fine;
                filter_enable <= 1'b0;
                filter_freeze <= 1'b0;
                gear_fast     <= 1'b0;
                gear_settle   <= 1'b0;
                lock          <= 1'b0;

            // reference lost, mode change or control write: back to the wait
            // ahead of the sense step, with injection off
            end else if (ref_lost || restart || mode_step || state == IDLE) begin
                state         <= WAIT;
                timer         <= 8'd1;
                mode_high     <= mode_request;
                mode_step     <= 1'b0;
                bias_en       <= 1'b1;
                osc_en        <= 1'b1;
                inj_en1       <= 1'b0;
                inj_en2       <= 1'b0;
                cnt_gate      <= 1'b0;
                cnt_clr       <= 1'b1;
                filter_load   <= 1'b1;
                load_coarse   <= preset_coarse;
                load_fine     <= preset_fine;
                filter_enable <= 1'b0;
                filter_freeze <= 1'b0;
                gear_fast     <= 1'b0;
                gear_settle   <= 1'b0;
                lock          <= 1'b0;
                if (ref_lost)
                    err <= ERR_LOST;
                else if (restart || state == IDLE)
                    err <= ERR_NONE;

            end else begin
                case (state)

                    // free running ahead of the sense step
                    WAIT: begin
                        trim <= preset_trim;
                        skew <= skew_preset;
                        if (timer >= settle_wait) begin
                            state     <= SENSE;
                            timer     <= 8'd0;
                            ones      <= 4'd0;
                            bad_edges <= 1'b1;
                        end else
                            timer <= timer + 8'd1;
                    end

                    // Three reads of the rotation sense, and a check that
                    // divided edges arrive at all. The sense detector sits
                    // behind the swap, so a sense of 1 toggles iq_swap.
                    // bad_edges stays set while no edge was seen.
                    SENSE: begin
                        ones  <= ones + {3'b000, sense};
                        timer <= timer + 8'd1;
                        if (edges != 3'd0)
                            bad_edges <= 1'b0;
                        if (timer == 8'd2) begin
                            iq_swap <= iq_swap ^ ((ones + {3'b000, sense}) >= 4'd2);
                            if (bad_edges && edges == 3'd0) begin
                                state <= FAIL;
                                err   <= ERR_NO_RING;
                            end else begin
                                state         <= SEARCH;
                                recentred     <= 1'b0;
                                search_code   <= 6'd0;
                                search_bit    <= 3'd5;
                                search_final  <= 1'b0;
                                trial         <= 6'd32;
                                load_coarse   <= 6'd32;
                                timer         <= 8'd0;
                            end
                        end
                    end

                    // Binary search of the coarse code. A higher code slows
                    // the ring, so a fast trial keeps its bit. A last count
                    // of the neighbour picks the nearer of the two codes.
                    SEARCH: begin
                        timer <= timer + 8'd1;
                        wraps <= wraps_next;
                        if (timer == GATE_OPEN) begin
                            cnt_clr  <= 1'b0;
                            cnt_gate <= 1'b1;
                            wraps    <= 4'd0;
                        end
                        if (timer == GATE_CLOSE)
                            cnt_gate <= 1'b0;
                        if (timer == SAMPLE) begin
                            timer   <= 8'd0;
                            cnt_clr <= 1'b1;
                            if (!search_final) begin
                                if (fast)
                                    search_code <= trial;
                                kept_code     <= trial;
                                kept_distance <= trial_distance;
                                if (search_bit != 3'd0) begin
                                    search_bit  <= search_bit - 3'd1;
                                    trial       <= (fast ? trial : search_code)
                                                   | (6'd1 << (search_bit - 3'd1));
                                    load_coarse <= (fast ? trial : search_code)
                                                   | (6'd1 << (search_bit - 3'd1));
                                end else if (fast && trial == 6'd63) begin
                                    // no slower code to compare with
                                    if (trial_distance > tolerance) begin
                                        state <= FAIL;
                                        err   <= ERR_NO_BAND;
                                    end else
                                        state <= ACQUIRE;
                                end else begin
                                    search_final <= 1'b1;
                                    trial        <= fast ? trial + 6'd1 : trial - 6'd1;
                                    load_coarse  <= fast ? trial + 6'd1 : trial - 6'd1;
                                end
                            end else begin
                                load_coarse <= (trial_distance < kept_distance) ? trial : kept_code;
                                if ((trial_distance < kept_distance ? trial_distance : kept_distance)
                                        > tolerance) begin
                                    state <= FAIL;
                                    err   <= ERR_NO_BAND;
                                end else
                                    state <= ACQUIRE;
                            end
                        end
                    end

                    // PLL step with injection off, fast gear first. Its
                    // large proportional step catches the phase. Once two
                    // windows in a row are mixed, the mean fine code of the
                    // second loads the integral path, which would take far
                    // longer to get there on its own.
                    ACQUIRE: begin
                        filter_load   <= 1'b0;
                        filter_enable <= 1'b1;
                        gear_fast     <= 1'b1;
                        gear_settle   <= 1'b0;
                        if (filter_load) begin
                            timer         <= 8'd0;
                            transitions   <= 7'd0;
                            tries         <= 6'd0;
                            pinned        <= 1'b1;
                            top_pinned    <= 1'b1;
                            bottom_pinned <= 1'b1;
                            top_before    <= 1'b0;
                            bottom_before <= 1'b0;
                            fine_sum      <= 11'd0;
                            mixed_before  <= 1'b0;
                        end else begin
                            timer         <= timer + 8'd1;
                            transitions   <= transitions + {6'd0, decision != last_decision};
                            pinned        <= pinned && codes_at_end;
                            top_pinned    <= top_pinned && fine_top;
                            bottom_pinned <= bottom_pinned && fine_bottom;
                            fine_sum      <= fine_sum + {5'd0, fine};
                            if (timer == ACQUIRE_WINDOW) begin
                                timer         <= 8'd0;
                                transitions   <= 7'd0;
                                pinned        <= 1'b1;
                                top_pinned    <= 1'b1;
                                bottom_pinned <= 1'b1;
                                top_before    <= top_pinned && fine_top;
                                bottom_before <= bottom_pinned && fine_bottom;
                                fine_sum      <= 11'd0;
                                tries         <= tries + 6'd1;
                                mixed_before  <= transitions >= MIXED;
                                if (pinned && codes_at_end) begin
                                    state <= FAIL;
                                    err   <= ERR_NO_BAND;
                                end else if (recentre_up || recentre_down) begin
                                    recentred   <= 1'b1;
                                    filter_load <= 1'b1;
                                    load_coarse <= recentre_coarse;
                                    load_fine   <= recentre_fine;
                                end else if ((transitions >= MIXED && mixed_before)
                                             || tries == ACQUIRE_TRIES - 6'd1) begin
                                    state       <= SETTLE;
                                    tries       <= 6'd0;
                                    filter_load <= 1'b1;
                                    load_coarse <= coarse;
                                    load_fine   <= fine_mean;
                                end
                            end
                        end
                    end

                    // One-code proportional step until the integral path
                    // stays within one code over a mixed window
                    SETTLE: begin
                        filter_load   <= 1'b0;
                        gear_fast     <= 1'b0;
                        gear_settle   <= 1'b1;
                        timer         <= timer + 8'd1;
                        transitions   <= transitions + {6'd0, decision != last_decision};
                        pinned        <= pinned && codes_at_end;
                        top_pinned    <= top_pinned && fine_top;
                        bottom_pinned <= bottom_pinned && fine_bottom;
                        if (filter_load) begin
                            timer         <= 8'd0;
                            transitions   <= 7'd0;
                            pinned        <= 1'b1;
                            top_pinned    <= 1'b1;
                            bottom_pinned <= 1'b1;
                            top_before    <= 1'b0;
                            bottom_before <= 1'b0;
                            integral_low  <= {load_fine, 1'b1, 14'd0};
                            integral_high <= {load_fine, 1'b1, 14'd0};
                        end else if (integral < integral_low)
                            integral_low <= integral;
                        else if (integral > integral_high)
                            integral_high <= integral;
                        if (!filter_load && timer == SETTLE_WINDOW) begin
                            timer         <= 8'd0;
                            transitions   <= 7'd0;
                            pinned        <= 1'b1;
                            top_pinned    <= 1'b1;
                            bottom_pinned <= 1'b1;
                            top_before    <= top_pinned && fine_top;
                            bottom_before <= bottom_pinned && fine_bottom;
                            tries         <= tries + 6'd1;
                            integral_low  <= integral;
                            integral_high <= integral;
                            if (pinned && codes_at_end) begin
                                state <= FAIL;
                                err   <= ERR_NO_BAND;
                            end else if (recentre_up || recentre_down) begin
                                state       <= ACQUIRE;
                                recentred   <= 1'b1;
                                filter_load <= 1'b1;
                                load_coarse <= recentre_coarse;
                                load_fine   <= recentre_fine;
                            end else if ((transitions >= MIXED && spread < ONE_CODE)
                                         || tries == SETTLE_TRIES - 6'd1) begin
                                state         <= TRIM;
                                filter_enable <= 1'b0;
                                filter_freeze <= 1'b1;
                                gear_settle   <= 1'b0;
                                first_step    <= 1'b1;
                                ones          <= 4'd0;
                            end
                        end
                    end

                    // ref_delay trim with port 1 injecting alone. Injection
                    // starts a cycle after the freeze, once the fine code has
                    // dropped its proportional step.
                    TRIM: begin
                        inj_en1 <= 1'b1;
                        timer   <= timer + 8'd1;
                        if (timer >= STEP_READ)
                            ones <= ones_next;
                        if (timer == STEP_LAST) begin
                            timer      <= 8'd0;
                            ones       <= 4'd0;
                            first_step <= 1'b0;
                            if (first_step)
                                side <= all_one;
                            if (step_on && !((first_step ? all_one : side) ? trim == 4'd0 : trim == 4'd15))
                                trim <= (first_step ? all_one : side) ? trim - 4'd1 : trim + 4'd1;
                            else begin
                                state      <= SKEW;
                                inj_en1    <= 1'b0;
                                inj_en2    <= 1'b1;
                                skew       <= skew_start;
                                first_step <= 1'b1;
                            end
                        end
                    end

                    // port 2 delay with port 2 injecting alone
                    SKEW: begin
                        timer <= timer + 8'd1;
                        if (timer >= STEP_READ)
                            ones <= ones_next;
                        if (timer == STEP_LAST) begin
                            timer      <= 8'd0;
                            ones       <= 4'd0;
                            first_step <= 1'b0;
                            if (first_step)
                                side <= all_one;
                            if (step_on && !((first_step ? all_one : side) ? skew == 5'b01111 : skew == 5'b10000))
                                skew <= (first_step ? all_one : side) ? skew + 5'd1 : skew - 5'd1;
                            else begin
                                state         <= TRACK;
                                inj_en1       <= 1'b1;
                                inj_en2       <= 1'b1;
                                filter_freeze <= 1'b0;
                                filter_enable <= 1'b1;
                                since_zero    <= 8'hFF;
                                since_one     <= 8'hFF;
                                clean         <= 8'd0;
                            end
                        end
                    end

                    // Tracking in the slow gear. Lock needs a mixed window
                    // with four divided edges in every cycle. An edge count
                    // off four, or both codes at the same end, loses it and
                    // restarts from the sense step.
                    TRACK: begin
                        since_zero <= since_zero_next;
                        since_one  <= since_one_next;
                        clean      <= clean_next;
                        if (lock && (edges != 3'd4 || codes_at_end)) begin
                            state         <= WAIT;
                            timer         <= 8'd1;
                            inj_en1       <= 1'b0;
                            inj_en2       <= 1'b0;
                            filter_load   <= 1'b1;
                            load_coarse   <= preset_coarse;
                            load_fine     <= preset_fine;
                            filter_enable <= 1'b0;
                            lock          <= 1'b0;
                            err           <= ERR_LOST;
                        end else if (!lock && clean_next >= LOCK_WINDOW
                                     && since_zero_next < LOCK_WINDOW && since_one_next < LOCK_WINDOW) begin
                            lock <= 1'b1;
                            err  <= ERR_NONE;
                        end
                    end

                    // preset codes on a running ring, for transistor runs
                    RUN_WAIT: begin
                        if (timer >= settle_wait) begin
                            state         <= TRACK;
                            timer         <= 8'd0;
                            inj_en1       <= 1'b1;
                            inj_en2       <= 1'b1;
                            filter_load   <= 1'b0;
                            filter_enable <= 1'b1;
                            since_zero    <= 8'hFF;
                            since_one     <= 8'hFF;
                            clean         <= 8'd0;
                        end else
                            timer <= timer + 8'd1;
                    end

                    // held until a control write, a mode change or a stop
                    FAIL: begin
                        filter_load   <= 1'b0;
                        filter_enable <= 1'b0;
                        filter_freeze <= 1'b0;
                        inj_en1       <= 1'b0;
                        inj_en2       <= 1'b0;
                        cnt_gate      <= 1'b0;
                        cnt_clr       <= 1'b1;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule

// Start-up sequencer, calibrations and drift tracking

module sequencer #(
    // Wait from start to band search: the oscillator's start-up at its
    // slowest corner plus 25 %, in reference cycles (2.0 us at 50 MHz)
    parameter int START_WAIT_CYCLES = 100
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic        spread_en,
    input  logic        track_en,
    input  logic [4:0]  div_int,
    input  logic [15:0] div_frac,
    input  logic [8:0]  spread_depth,
    input  logic [7:0]  window_length,
    input  logic [3:0]  lock_windows,
    input  logic [3:0]  unlock_windows,

    input  logic        lock,
    input  logic        hold_wd,
    input  logic        track_tick,
    input  logic        vlow,
    input  logic        vhigh,
    input  logic [11:0] fb_gray,

    output logic        en,
    output logic        settle,
    output logic [3:0]  band,
    output logic [2:0]  cp_code,
    output logic [6:0]  fine,
    output logic [1:0]  force_tap,
    output logic        realign,
    output logic        hold_open,
    output logic        detect_en,
    output logic        resume,
    output logic        calibrate,
    output logic        mash_en,
    output logic        spread_clear,
    output logic        spread_run,
    output logic [20:0] n_word,
    output logic [2:0]  spread_step,
    output logic [9:0]  spread_remainder,
    output logic [7:0]  applied_window_length,
    output logic [3:0]  applied_lock_windows,
    output logic [3:0]  applied_unlock_windows,

    output logic        busy,
    output logic        band_fail,
    output logic        gain_fail,
    output logic        track_limit
);

    localparam logic [1:0] TAP_NONE   = 2'd0;
    localparam logic [1:0] TAP_LOW    = 2'd1;
    localparam logic [1:0] TAP_MIDDLE = 2'd2;
    localparam logic [1:0] TAP_HIGH   = 2'd3;

    // Set the waits in reference cycles
    localparam int TIMER_BITS = $clog2(START_WAIT_CYCLES + 1) > 8 ? $clog2(START_WAIT_CYCLES + 1) : 8;

    localparam logic [TIMER_BITS-1:0] START_WAIT = TIMER_BITS'(START_WAIT_CYCLES);
    localparam logic [TIMER_BITS-1:0] TRIM_WAIT  = TIMER_BITS'(32);
    localparam logic [TIMER_BITS-1:0] CLOSE_WAIT = TIMER_BITS'(64);

    // Start the modulator two cycles ahead of a restart after a loss, so that
    // its pipeline has filled when the divider takes its first ratio. Without
    // the lead the restart lands on a phase step of up to four periods.
    localparam logic [TIMER_BITS-1:0] MASH_LEAD  = TIMER_BITS'(2);

    localparam logic [3:0] BAND_MIDDLE  = 4'd8;
    localparam logic [6:0] FINE_MIDDLE  = 7'd64;
    localparam logic [6:0] FINE_TOP     = 7'd127;

    typedef enum logic [3:0] {
        IDLE,
        STOP,
        STARTUP,
        SEARCH,
        NEIGHBOUR,
        TRIM_LOW,
        TRIM_HIGH,
        GAIN,
        MOVE,
        CLOSE,
        LOCK_WAIT,
        RUN,
        FAIL,
        RECOVER,
        RECOVER_CLOSE,
        RECOVER_RELEASE
    } state_t;

    typedef enum logic {
        RETURN_STAY,
        RETURN_SEARCH
    } return_t;

    state_t  state, stay_state;
    return_t return_to;

    // Connect the gate and the arithmetic
    logic [8:0]  applied_depth;
    logic        gate_go, gate_long, gate_clear, gate_restart, gate_done;
    logic [11:0] gate_count;
    logic        setup_go, setup_done;
    logic [20:0] n_centre;
    logic        gain_go, gain_done, gain_miss;
    logic [2:0]  gain_choice;

    count_gate u_gate (
        .clk       (clk),
        .rst_n     (rst_n),
        .clear     (gate_clear),
        .go        (gate_go),
        .long_gate (gate_long),
        .fb_gray   (fb_gray),
        .realign   (realign),
        .restart   (gate_restart),
        .done      (gate_done),
        .count     (gate_count)
    );

    spread_setup u_setup (
        .clk       (clk),
        .rst_n     (rst_n),
        .go        (setup_go),
        .n_word    (n_word),
        .depth     (applied_depth),
        .n_centre  (n_centre),
        .step      (spread_step),
        .remainder (spread_remainder),
        .done      (setup_done)
    );

    logic [11:0] count_low, count_high;

    gain_code u_gain (
        .clk        (clk),
        .rst_n      (rst_n),
        .go         (gain_go),
        .count_low  (count_low),
        .count_high (count_high),
        .n_centre   (n_centre),
        .code       (gain_choice),
        .fail       (gain_miss),
        .done       (gain_done)
    );

    // Band search target 4 N_centre over 32 cycles. Each count is low by less
    // than one, so half a count is added: c + 0.5 >= 4 N_centre is then
    // 2c + 1 >= ceil(8 N_centre), in whole numbers.
    logic [7:0]  search_floor;
    logic [12:0] search_ceil;
    logic        search_fast_enough;

    assign search_floor       = n_centre[20:13];
    assign search_ceil        = {5'b0, search_floor} + {12'b0, n_centre[12:0] != '0};
    assign search_fast_enough = {gate_count, 1'b1} >= search_ceil;

    logic [3:0]  search_result;
    logic [2:0]  search_bit;
    logic [11:0] count_fast, count_slow;
    logic        fast_known, neighbour_slow;
    logic        keep_fast_now, keep_fast_after;

    // Keep the fast band of two neighbours when c_fast + c_slow + 1 <= 8 N_centre
    function automatic logic nearer_fast(input logic [11:0] fast, input logic [11:0] slow,
                                         input logic [7:0] limit);
        return {1'b0, fast} + {1'b0, slow} + 13'd1 <= {5'b0, limit};
    endfunction

    assign keep_fast_now   = nearer_fast(count_fast, gate_count, search_floor);
    assign keep_fast_after = neighbour_slow ? nearer_fast(count_fast, gate_count, search_floor)
                                            : nearer_fast(gate_count, count_slow, search_floor);

    // Set the trim target, 24 N_centre over 192 cycles, in sixteenths of a count
    logic [13:0] trim_target;
    logic [15:0] trim_low_measured, trim_high_measured;
    logic [17:0] tap_error_4, tap_span, tap_span_3;
    logic        target_low, target_high;
    logic [1:0]  predicted_tap;

    assign trim_target        = 14'(({2'b0, n_centre} + {1'b0, n_centre, 1'b0}) >> 9);
    assign trim_low_measured  = {count_low, 4'b1000};
    assign trim_high_measured = {count_high, 4'b1000};
    assign target_low         = {2'b0, trim_target} < trim_low_measured;
    assign target_high        = {2'b0, trim_target} > trim_high_measured;

    // Pick the nearest tap on a line through the two trim counts
    assign tap_error_4   = {({2'b0, trim_target} - trim_low_measured), 2'b0};
    assign tap_span      = {2'b0, count_high - count_low, 4'b0};
    assign tap_span_3    = tap_span + {tap_span[16:0], 1'b0};
    assign predicted_tap = tap_error_4 < tap_span ? TAP_LOW
                         : tap_error_4 < tap_span_3 ? TAP_MIDDLE : TAP_HIGH;

    logic [TIMER_BITS-1:0] timer;
    logic                  gate_running;

    // Step through the sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state                  <= IDLE;
            stay_state             <= IDLE;
            return_to              <= RETURN_STAY;
            en                     <= 1'b0;
            settle                 <= 1'b0;
            band                   <= BAND_MIDDLE;
            cp_code                <= '0;
            fine                   <= FINE_MIDDLE;
            force_tap              <= TAP_NONE;
            hold_open              <= 1'b1;
            detect_en              <= 1'b0;
            resume                 <= 1'b0;
            calibrate              <= 1'b1;
            mash_en                <= 1'b0;
            spread_clear           <= 1'b1;
            spread_run             <= 1'b0;
            n_word                 <= {5'd16, 16'd0};
            applied_depth          <= '0;
            applied_window_length  <= 8'd32;
            applied_lock_windows   <= 4'd4;
            applied_unlock_windows <= 4'd2;
            busy                   <= 1'b0;
            band_fail              <= 1'b0;
            gain_fail              <= 1'b0;
            track_limit            <= 1'b0;
            timer                  <= '0;
            gate_go                <= 1'b0;
            gate_long              <= 1'b0;
            gate_clear             <= 1'b0;
            gate_running           <= 1'b0;
            setup_go               <= 1'b0;
            gain_go                <= 1'b0;
            search_result          <= '0;
            search_bit             <= '0;
            count_fast             <= '0;
            count_slow             <= '0;
            count_low              <= '0;
            count_high             <= '0;
            fast_known             <= 1'b0;
            neighbour_slow         <= 1'b0;
        end else begin
            gate_go      <= 1'b0;
            gate_clear   <= 1'b0;
            setup_go     <= 1'b0;
            gain_go      <= 1'b0;
            spread_clear <= 1'b0;
            if (timer != '0)
                timer <= timer - 1'b1;

            if (start) begin
                // Drop lock and its timers first, change no code on this edge
                state                  <= STOP;
                detect_en              <= 1'b0;
                resume                 <= 1'b0;
                busy                   <= 1'b1;
                band_fail              <= 1'b0;
                gain_fail              <= 1'b0;
                track_limit            <= 1'b0;
                spread_run             <= 1'b0;
                gate_clear             <= 1'b1;
                gate_running           <= 1'b0;
                n_word                 <= {div_int, div_frac};
                applied_depth          <= spread_depth;
                applied_window_length  <= window_length;
                applied_lock_windows   <= lock_windows;
                applied_unlock_windows <= unlock_windows;
            end else if (hold_wd && state != RECOVER && state != RECOVER_CLOSE
                         && state != RECOVER_RELEASE) begin
                // Take over hold when the reference returns after a loss
                stay_state   <= state;
                hold_open    <= 1'b1;
                gate_running <= 1'b0;
                case (state)
                    CLOSE, LOCK_WAIT, RUN: begin
                        // Clear the modulator for a cycle, so that it restarts with the
                        // divider as it does when the loop first closes
                        mash_en <= 1'b0;
                        state   <= RECOVER_CLOSE;
                    end
                    IDLE, FAIL: begin
                        return_to  <= RETURN_STAY;
                        resume     <= 1'b1;
                        gate_clear <= 1'b1;
                        state      <= RECOVER;
                    end
                    default: begin
                        return_to  <= RETURN_SEARCH;
                        resume     <= 1'b1;
                        gate_clear <= 1'b1;
                        state      <= RECOVER;
                    end
                endcase
            end else begin
                case (state)
                    IDLE, FAIL: ;

                    // Restart the whole wait on every start, even with en already high,
                    // so a second start during the wait never shortens it
                    STOP: begin
                        en           <= 1'b1;
                        settle       <= 1'b1;
                        hold_open    <= 1'b1;
                        force_tap    <= TAP_MIDDLE;
                        band         <= BAND_MIDDLE;
                        fine         <= FINE_MIDDLE;
                        calibrate    <= 1'b1;
                        mash_en      <= 1'b0;
                        spread_clear <= 1'b1;
                        setup_go     <= 1'b1;
                        timer        <= START_WAIT;
                        state        <= STARTUP;
                    end

                    // Wait for the oscillator to start and settle, then release settle
                    STARTUP: begin
                        if (timer == '0 && setup_done) begin
                            settle        <= 1'b0;
                            search_result <= '0;
                            search_bit    <= 3'd3;
                            fast_known    <= 1'b0;
                            band          <= BAND_MIDDLE;
                            gate_go       <= 1'b1;
                            gate_long     <= 1'b0;
                            state         <= SEARCH;
                        end
                    end

                    // Search the bands, band 0 fastest
                    SEARCH: begin
                        if (gate_done) begin
                            if (search_fast_enough) begin
                                search_result <= band;
                                count_fast    <= gate_count;
                                fast_known    <= 1'b1;
                            end else if (search_bit == 3'd0) begin
                                count_slow <= gate_count;
                            end

                            if (search_bit != 3'd0) begin
                                band       <= (search_fast_enough ? band : search_result)
                                            | (4'd1 << (search_bit - 1'b1));
                                search_bit <= search_bit - 1'b1;
                                gate_go    <= 1'b1;
                            end else if (search_fast_enough) begin
                                // Count the next slower band
                                if (band == 4'd15) begin
                                    force_tap <= TAP_LOW;
                                    timer     <= TRIM_WAIT;
                                    state     <= TRIM_LOW;
                                end else begin
                                    band           <= band + 1'b1;
                                    neighbour_slow <= 1'b1;
                                    gate_go        <= 1'b1;
                                    state          <= NEIGHBOUR;
                                end
                            end else if (fast_known) begin
                                // Choose between two counted neighbours
                                band      <= keep_fast_now ? search_result : search_result + 1'b1;
                                force_tap <= TAP_LOW;
                                timer     <= TRIM_WAIT;
                                state     <= TRIM_LOW;
                            end else begin
                                band           <= search_result;
                                neighbour_slow <= 1'b0;
                                gate_go        <= 1'b1;
                                state          <= NEIGHBOUR;
                            end
                        end
                    end

                    // Keep whichever of the two bands counts nearer the target
                    NEIGHBOUR: begin
                        if (gate_done) begin
                            if (neighbour_slow)
                                count_slow <= gate_count;
                            else
                                count_fast <= gate_count;
                            band      <= keep_fast_after ? search_result : search_result + 1'b1;
                            force_tap <= TAP_LOW;
                            timer     <= TRIM_WAIT;
                            state     <= TRIM_LOW;
                        end
                    end

                    // Count at the low tap, then the high tap
                    TRIM_LOW: begin
                        if (timer == '0 && !gate_running) begin
                            gate_go      <= 1'b1;
                            gate_long    <= 1'b1;
                            gate_running <= 1'b1;
                        end else if (gate_done) begin
                            count_low    <= gate_count;
                            gate_running <= 1'b0;
                            force_tap    <= TAP_HIGH;
                            timer        <= TRIM_WAIT;
                            state        <= TRIM_HIGH;
                        end
                    end

                    TRIM_HIGH: begin
                        if (timer == '0 && !gate_running) begin
                            gate_go      <= 1'b1;
                            gate_long    <= 1'b1;
                            gate_running <= 1'b1;
                        end else if (gate_done) begin
                            count_high   <= gate_count;
                            gate_running <= 1'b0;
                            gain_go      <= 1'b1;
                            state        <= GAIN;
                        end
                    end

                    GAIN: begin
                        if (gain_done) begin
                            cp_code <= gain_choice;
                            if (target_low || target_high || gain_miss) begin
                                band_fail <= target_low || target_high;
                                gain_fail <= gain_miss;
                                busy      <= 1'b0;
                                state     <= FAIL;
                            end else begin
                                force_tap <= predicted_tap;
                                calibrate <= 1'b0;
                                timer     <= CLOSE_WAIT;
                                state     <= MOVE;
                            end
                        end
                    end

                    // Settle at the predicted tap with the operating ratio in place
                    MOVE: begin
                        if (timer == '0) begin
                            gate_go   <= 1'b1;
                            gate_long <= 1'b0;
                            mash_en   <= 1'b1;
                            state     <= CLOSE;
                        end
                    end

                    // Release force on the restart edge, hold half a cycle later
                    CLOSE: begin
                        if (gate_restart) begin
                            force_tap  <= TAP_NONE;
                            hold_open  <= 1'b0;
                            detect_en  <= 1'b1;
                            gate_clear <= 1'b1;
                            state      <= LOCK_WAIT;
                        end
                    end

                    LOCK_WAIT: begin
                        if (lock) begin
                            busy       <= 1'b0;
                            spread_run <= spread_en;
                            state      <= RUN;
                        end
                    end

                    RUN: begin
                        spread_run <= spread_en;

                        // Step fine toward the middle of the window
                        if (track_tick && lock && track_en && !track_limit) begin
                            if (vlow && !vhigh) begin
                                fine <= fine - 1'b1;
                                if (fine == 7'd1)
                                    track_limit <= 1'b1;
                            end else if (vhigh && !vlow) begin
                                fine <= fine + 1'b1;
                                if (fine == FINE_TOP - 1'b1)
                                    track_limit <= 1'b1;
                            end
                        end
                    end

                    // Release the watchdog's hold, then return where the loss found the sequence
                    RECOVER: begin
                        if (!hold_wd) begin
                            resume <= 1'b0;
                            if (return_to == RETURN_SEARCH)
                                state <= STOP;
                            else
                                state <= stay_state;
                        end
                    end

                    // Restart the lock windows with the divider, then release hold
                    RECOVER_CLOSE: begin
                        if (!mash_en) begin
                            mash_en <= 1'b1;
                            timer   <= MASH_LEAD;
                        end else if (timer == '0 && !gate_running) begin
                            gate_go      <= 1'b1;
                            gate_long    <= 1'b0;
                            gate_running <= 1'b1;
                        end else if (gate_restart) begin
                            force_tap    <= TAP_NONE;
                            detect_en    <= 1'b1;
                            resume       <= 1'b1;
                            gate_clear   <= 1'b1;
                            gate_running <= 1'b0;
                            state      <= RECOVER_RELEASE;
                        end
                    end

                    RECOVER_RELEASE: begin
                        if (!hold_wd) begin
                            resume    <= 1'b0;
                            hold_open <= 1'b0;
                            state     <= LOCK_WAIT;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule

// Lock detector and reference watchdog

module lock_detect (
    input  logic        fb,
    input  logic        fb_rst_n,
    input  logic        detect_rst_n,
    input  logic        lol_rst_n,

    input  logic [9:0]  ref_gray,
    input  logic        late,
    input  logic        resume,
    input  logic [7:0]  window_length,
    input  logic [3:0]  lock_windows,
    input  logic [3:0]  unlock_windows,

    output logic [11:0] fb_gray,
    output logic        lock,
    output logic        lol,
    output logic        hold,
    output logic        late_clr,
    output logic        track_toggle
);

    localparam logic [3:0] HOLD_CLOSED = 4'd3;
    localparam logic [3:0] HOLD_OPEN   = 4'd8;
    localparam logic [3:0] LOST        = 4'd8;

    // Count feedback edges for the calibration gates
    gray_counter #(.WIDTH(12)) u_fb_count (
        .clk   (fb),
        .rst_n (fb_rst_n),
        .gray  (fb_gray)
    );

    // Bring the reference count and late in
    logic [9:0] ref_gray_sync, ref_gray_last, ref_count_now, ref_count;
    logic [4:0] ref_upper_now;
    logic       late_sync, resume_sync, reference_seen;

    sync_bits #(.WIDTH(10)) u_ref_sync (
        .clk   (fb),
        .rst_n (fb_rst_n),
        .d     (ref_gray),
        .q     (ref_gray_sync)
    );

    sync_bits #(.WIDTH(2)) u_flag_sync (
        .clk   (fb),
        .rst_n (fb_rst_n),
        .d     ({late, resume}),
        .q     ({late_sync, resume_sync})
    );

    // Convert to binary in two registered steps to keep each short at 210 MHz
    logic [4:0] ref_upper, ref_lower_partial, ref_lower_now;

    gray_to_binary #(.WIDTH(5)) u_ref_upper (.gray(ref_gray_sync[9:5]), .binary(ref_upper_now));
    gray_to_binary #(.WIDTH(5)) u_ref_lower (.gray(ref_gray_sync[4:0]), .binary(ref_lower_now));

    assign ref_count_now = {ref_upper, ref_lower_partial ^ {5{ref_upper[0]}}};

    // Clear late once it has been sampled
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            ref_gray_last     <= '0;
            reference_seen    <= 1'b0;
            ref_upper         <= '0;
            ref_lower_partial <= '0;
            ref_count         <= '0;
            late_clr       <= 1'b0;
        end else begin
            ref_gray_last     <= ref_gray_sync;
            reference_seen    <= ref_gray_sync != ref_gray_last;
            ref_upper         <= ref_upper_now;
            ref_lower_partial <= ref_lower_now;
            ref_count         <= ref_count_now;
            late_clr       <= late_sync;
        end
    end

    // Mark the loop closed once the detector leaves reset
    logic closed;

    always_ff @(posedge fb or negedge detect_rst_n) begin
        if (!detect_rst_n)
            closed <= 1'b0;
        else
            closed <= 1'b1;
    end

    // Count fb cycles since the last reference edge
    logic [3:0] since_reference, since_next;
    logic       reference_lost;

    assign since_next = reference_seen ? 4'd0
                      : since_reference == 4'd15 ? since_reference : since_reference + 1'b1;

    // Keep hold until the reference domain has restarted the divider
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            since_reference <= '0;
            reference_lost  <= 1'b0;
            hold            <= 1'b0;
        end else begin
            since_reference <= since_next;
            reference_lost  <= since_next >= LOST;
            if (since_next >= (closed ? HOLD_CLOSED : HOLD_OPEN))
                hold <= 1'b1;
            else if (resume_sync && reference_seen)
                hold <= 1'b0;
        end
    end

    // Time the windows, starting afresh when the divider restarts after a loss.
    // Wait until the reference count pipeline holds only samples taken after
    // the restart, because the parked divider gave it no edges for a while.
    logic [2:0] resume_history;
    logic       window_restart;
    logic [7:0] window_count, window_reload;
    logic [9:0] ref_start, ref_end;
    logic       window_end, primed, window_valid, late_window, late_hit;
    logic [2:0] judge;

    assign window_reload  = window_length - 1'b1;

    always_ff @(posedge fb or negedge detect_rst_n) begin
        if (!detect_rst_n) begin
            resume_history <= '0;
            window_restart <= 1'b0;
            window_count <= '0;
            window_end   <= 1'b1;
            ref_start    <= '0;
            ref_end      <= '0;
            primed       <= 1'b0;
            window_valid <= 1'b0;
            judge        <= '0;
            late_window  <= 1'b0;
            late_hit     <= 1'b0;
        end else begin
            resume_history <= {resume_history[1:0], resume_sync};
            window_restart <= resume_history[1] && !resume_history[2];
            if (window_restart) begin
                window_count <= window_reload;
                window_end   <= 1'b0;
                ref_end      <= ref_count;
                primed       <= 1'b1;
                judge        <= '0;
                late_window  <= 1'b0;
            end else begin
                window_end   <= window_count == 8'd1;
                window_count <= window_end ? window_reload : window_count - 1'b1;
                judge        <= {judge[1:0], window_end};
                if (window_end) begin
                    ref_start    <= ref_end;
                    ref_end      <= ref_count;
                    window_valid <= primed;
                    primed       <= 1'b1;
                    late_hit     <= late_window | late_sync;
                    late_window  <= 1'b0;
                end else begin
                    late_window <= late_window | late_sync;
                end
            end
        end
    end

    // Judge each window. Split the count difference in two halves and register
    // it before the compare, so that each step holds one short chain at 210 MHz.
    logic [5:0]  low_delta;
    logic [4:0]  high_delta, high_delta_borrow;
    logic [9:0]  ref_delta, window_below, window_above;
    logic        verdict, good, late_seen, counted;

    assign window_below = {2'b0, window_reload};
    assign window_above = {2'b0, window_length} + 10'd1;

    always_ff @(posedge fb or negedge detect_rst_n) begin
        if (!detect_rst_n) begin
            low_delta         <= '0;
            high_delta        <= '0;
            high_delta_borrow <= '0;
            ref_delta         <= '0;
            late_seen         <= 1'b0;
            counted           <= 1'b0;
            verdict           <= 1'b0;
            good              <= 1'b0;
        end else begin
            if (judge[0]) begin
                low_delta         <= {1'b0, ref_end[4:0]} - {1'b0, ref_start[4:0]};
                high_delta        <= ref_end[9:5] - ref_start[9:5];
                high_delta_borrow <= ref_end[9:5] + ~ref_start[9:5];
                late_seen         <= late_hit;
                counted           <= window_valid;
            end
            ref_delta <= {low_delta[5] ? high_delta_borrow : high_delta, low_delta[4:0]};
            verdict   <= judge[2];
            good      <= counted && !late_seen
                      && (ref_delta == window_below || ref_delta == {2'b0, window_length}
                          || ref_delta == window_above);
        end
    end

    // Run the lock and unlock timers
    logic [3:0] good_run, bad_run, lock_last, unlock_last;
    logic [2:0] track_count;
    logic       unlock;

    // Compare the runs with timer limits worked out from the static settings
    assign lock_last   = lock_windows - 1'b1;
    assign unlock_last = unlock_windows - 1'b1;
    assign unlock      = verdict && lock && !good && bad_run == unlock_last;

    always_ff @(posedge fb or negedge detect_rst_n) begin
        if (!detect_rst_n) begin
            lock         <= 1'b0;
            good_run     <= '0;
            bad_run      <= '0;
            track_count  <= '0;
            track_toggle <= 1'b0;
        end else if (reference_lost) begin
            lock     <= 1'b0;
            good_run <= '0;
            bad_run  <= '0;
        end else if (verdict) begin
            if (!lock) begin
                bad_run <= '0;
                if (!good)
                    good_run <= '0;
                else if (good_run == lock_last) begin
                    lock     <= 1'b1;
                    good_run <= '0;
                end else
                    good_run <= good_run + 1'b1;
            end else begin
                good_run <= '0;
                if (good)
                    bad_run <= '0;
                else if (unlock) begin
                    lock    <= 1'b0;
                    bad_run <= '0;
                end else
                    bad_run <= bad_run + 1'b1;

                // Tick the drift tracking every eighth locked window
                track_count <= track_count + 1'b1;
                if (track_count == 3'd7)
                    track_toggle <= !track_toggle;
            end
        end
    end

    // Latch loss of lock
    always_ff @(posedge fb or negedge lol_rst_n) begin
        if (!lol_rst_n)
            lol <= 1'b0;
        else if (unlock || reference_lost)
            lol <= 1'b1;
    end

endmodule

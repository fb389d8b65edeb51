// Cuylo logic top

module cuylo_logic (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        rst_n,
    input  logic        late,
    input  logic        vlow,
    input  logic        vhigh,

    input  logic [5:0]  paddr,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,

    output logic [3:0]  band,
    output logic [2:0]  cp_code,
    output logic [4:0]  n,
    output logic [1:0]  force_tap,
    output logic        hold,
    output logic        realign,
    output logic        late_clr,
    output logic [1:0]  wd_bound,
    output logic        en,
    output logic        settle,
    output logic [6:0]  fine,
    output logic        lock,
    output logic        lol
);

    // Release the resets on each domain's clock
    logic ref_rst_n, fb_rst_n, detect_rst_n, lol_rst_n;
    logic detect_en, lol_clear;

    reset_sync u_ref_reset (.clk(ref_clk), .arst_n(rst_n), .rst_n(ref_rst_n));
    reset_sync u_fb_reset (.clk(fb), .arst_n(rst_n), .rst_n(fb_rst_n));

    // Clear lock at once on start, before any code moves
    reset_sync u_detect_reset (.clk(fb), .arst_n(rst_n & detect_en), .rst_n(detect_rst_n));
    reset_sync u_lol_reset (.clk(fb), .arst_n(rst_n & !lol_clear), .rst_n(lol_rst_n));

    // Decode the register port
    logic        start, spread_en, track_en;
    logic [4:0]  div_int;
    logic [15:0] div_frac;
    logic [8:0]  spread_depth;
    logic [7:0]  window_length, applied_window_length;
    logic [3:0]  lock_windows, unlock_windows, applied_lock_windows, applied_unlock_windows;
    logic        lock_sync, lol_sync, busy, band_fail, gain_fail, track_limit;

    apb_regs u_regs (
        .clk            (ref_clk),
        .rst_n          (ref_rst_n),
        .paddr          (paddr),
        .psel           (psel),
        .penable        (penable),
        .pwrite         (pwrite),
        .pwdata         (pwdata),
        .prdata         (prdata),
        .pready         (pready),
        .start          (start),
        .lol_clear      (lol_clear),
        .spread_en      (spread_en),
        .track_en       (track_en),
        .div_int        (div_int),
        .div_frac       (div_frac),
        .spread_depth   (spread_depth),
        .window_length  (window_length),
        .lock_windows   (lock_windows),
        .unlock_windows (unlock_windows),
        .wd_bound       (wd_bound),
        .lock           (lock_sync),
        .lol            (lol_sync),
        .busy           (busy),
        .band_fail      (band_fail),
        .gain_fail      (gain_fail),
        .track_limit    (track_limit),
        .band           (band),
        .cp_code        (cp_code),
        .fine           (fine)
    );

    // Bring the feedback flags into the reference domain
    logic [9:0]  ref_gray;
    logic [11:0] fb_gray, fb_gray_sync;
    logic        hold_wd, hold_wd_sync, track_toggle, track_toggle_sync, track_toggle_last;
    logic        vlow_sync, vhigh_sync, track_tick;

    gray_counter #(.WIDTH(10)) u_ref_count (.clk(ref_clk), .rst_n(ref_rst_n), .gray(ref_gray));

    sync_bits #(.WIDTH(12)) u_fb_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (fb_gray),
        .q     (fb_gray_sync)
    );

    sync_bits #(.WIDTH(6)) u_flag_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     ({lock, lol, hold_wd, track_toggle, vlow, vhigh}),
        .q     ({lock_sync, lol_sync, hold_wd_sync, track_toggle_sync, vlow_sync, vhigh_sync})
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            track_toggle_last <= 1'b0;
        else
            track_toggle_last <= track_toggle_sync;
    end

    assign track_tick = track_toggle_sync != track_toggle_last;

    // Sequence, calibrate and track
    logic        hold_request, resume, calibrate, mash_en, spread_clear, spread_run;
    logic [20:0] n_word;
    logic [2:0]  spread_step;
    logic [9:0]  spread_remainder;

    sequencer u_sequencer (
        .clk                    (ref_clk),
        .rst_n                  (ref_rst_n),
        .start                  (start),
        .spread_en              (spread_en),
        .track_en               (track_en),
        .div_int                (div_int),
        .div_frac               (div_frac),
        .spread_depth           (spread_depth),
        .window_length          (window_length),
        .lock_windows           (lock_windows),
        .unlock_windows         (unlock_windows),
        .lock                   (lock_sync),
        .hold_wd                (hold_wd_sync),
        .track_tick             (track_tick),
        .vlow                   (vlow_sync),
        .vhigh                  (vhigh_sync),
        .fb_gray                (fb_gray_sync),
        .en                     (en),
        .settle                 (settle),
        .band                   (band),
        .cp_code                (cp_code),
        .fine                   (fine),
        .force_tap              (force_tap),
        .realign                (realign),
        .hold_open              (hold_request),
        .detect_en              (detect_en),
        .resume                 (resume),
        .calibrate              (calibrate),
        .mash_en                (mash_en),
        .spread_clear           (spread_clear),
        .spread_run             (spread_run),
        .n_word                 (n_word),
        .spread_step            (spread_step),
        .spread_remainder       (spread_remainder),
        .applied_window_length  (applied_window_length),
        .applied_lock_windows   (applied_lock_windows),
        .applied_unlock_windows (applied_unlock_windows),
        .busy                   (busy),
        .band_fail              (band_fail),
        .gain_fail              (gain_fail),
        .track_limit            (track_limit)
    );

    // Release hold on the falling reference edge, midway between the
    // restart edge and the first compared edge, so the detector never
    // wakes up between a reference edge and its feedback edge.
    logic hold_loop;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            hold_loop <= 1'b1;
        else
            hold_loop <= hold_request;
    end

    assign hold = hold_loop | hold_wd;

    // Form the divide ratio
    logic [12:0] spread_offset;

    spread_triangle u_spread (
        .clk       (ref_clk),
        .rst_n     (ref_rst_n),
        .clear     (spread_clear),
        .run       (spread_run),
        .step      (spread_step),
        .remainder (spread_remainder),
        .offset    (spread_offset)
    );

    divide_path u_divide (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .calibrate     (calibrate),
        .mash_en       (mash_en),
        .n_word        (n_word),
        .spread_offset (spread_offset),
        .n             (n)
    );

    // Detect lock on the feedback clock
    lock_detect u_lock (
        .fb             (fb),
        .fb_rst_n       (fb_rst_n),
        .detect_rst_n   (detect_rst_n),
        .lol_rst_n      (lol_rst_n),
        .ref_gray       (ref_gray),
        .late           (late),
        .resume         (resume),
        .window_length  (applied_window_length),
        .lock_windows   (applied_lock_windows),
        .unlock_windows (applied_unlock_windows),
        .fb_gray        (fb_gray),
        .lock           (lock),
        .lol            (lol),
        .hold           (hold_wd),
        .late_clr       (late_clr),
        .track_toggle   (track_toggle)
    );

endmodule

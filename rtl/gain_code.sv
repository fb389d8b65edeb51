// Pump code from the trim counts

module gain_code (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        go,
    input  logic [11:0] count_low,
    input  logic [11:0] count_high,
    input  logic [20:0] n_centre,
    output logic [2:0]  code,
    output logic        fail,
    output logic        done
);

    // Code k gives Icp = 6.5 uA x 4^(k/7). The nominal loop asks for
    // Icp = 6.5 uA x 6.5988 N / d, with d the count difference between the
    // taps over 192 cycles at N = 8 (3.472 MHz/V a count at 1.8 V).
    logic signed [12:0] difference;
    logic        [23:0] centre, product;
    logic        [31:0] difference_scaled;
    logic        [31:0] bound, bound_next, bound_first;
    logic        [3:0]  step, above;
    logic               running, cleared;
    logic        [3:0]  total;

    assign difference = $signed({1'b0, count_high}) - $signed({1'b0, count_low});

    // Scale N_centre by 6.5988
    assign centre  = {3'b0, n_centre};
    assign product = (centre << 2) + (centre << 1) + (centre >> 1) + (centre >> 4)
                   + (centre >> 5) + (centre >> 8) + (centre >> 10) + (centre >> 13);

    // Bound between codes -1 and 0, d x 4^(-0.5/7) = 0.90573 d
    assign difference_scaled = {4'b0, difference[11:0], 16'b0};
    assign bound_first = difference_scaled - (difference_scaled >> 4) - (difference_scaled >> 5)
                       - (difference_scaled >> 11) - (difference_scaled >> 15);

    // Next bound up, times 4^(1/7) = 1.21901
    assign bound_next = bound + (bound >> 2) - (bound >> 5) + (bound >> 12) + (bound >> 16);

    assign cleared = {8'b0, product} >= bound;
    assign total   = above + {3'b0, cleared};

    // Count the bounds that the nominal product clears, one a cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            done    <= 1'b0;
            step    <= '0;
            above   <= '0;
            bound   <= '0;
            code    <= '0;
            fail    <= 1'b0;
        end else begin
            done <= 1'b0;

            if (go) begin
                running <= 1'b1;
                step    <= '0;
                above   <= '0;
                bound   <= bound_first;
            end else if (running) begin
                above <= total;
                bound <= bound_next;
                step  <= step + 1'b1;

                // Nine bounds give codes 0 to 7 and a miss at either end
                if (step == 4'd8) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                    fail    <= difference <= 0 || total == 4'd0 || total == 4'd9;
                    if (difference <= 0 || total == 4'd9)
                        code <= 3'd7;
                    else if (total == 4'd0)
                        code <= 3'd0;
                    else
                        code <= 3'(total - 4'd1);
                end
            end
        end
    end

endmodule

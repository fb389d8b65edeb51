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

    // Code k gives Icp = 6.5 uA x 4^(k/7), and the nominal loop asks for
    // Icp = 6.5 uA x 6.5988 N / d, with d the count difference between the
    // taps over 192 cycles at N = 8 (3.472 MHz/V a count at 1.8 V). So k is
    // the number of bounds d x 4^((j - 0.5)/7) / 6.5988 (j = 0 to 8) that N
    // clears, less one. The bounds are built with one adder, 12 fractional bits.
    typedef enum logic [1:0] {
        IDLE,
        FIRST,
        COMPARE,
        STEP
    } phase_t;

    phase_t             phase;
    logic signed [12:0] difference;
    logic        [23:0] base, bound, term, centre;
    logic        [2:0]  operation;
    logic        [3:0]  bound_index, above;
    logic        [4:0]  shift;
    logic               subtract, last;

    assign difference = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
    assign centre     = 24'(n_centre >> 4);

    // Build the first bound, d x 0.13721 (+1/8 +1/64 -1/256 +1/2048)
    // Scale to the next bound, x 4^(1/7) = 1.21901 (+1/4 -1/32 +1/4096 +1/65536)
    always_comb begin
        shift    = 5'd0;
        subtract = 1'b0;
        last     = 1'b0;
        if (phase == FIRST) begin
            case (operation)
                3'd0:    shift = 5'd3;
                3'd1:    shift = 5'd6;
                3'd2:    begin shift = 5'd8; subtract = 1'b1; end
                default: begin shift = 5'd11; last = 1'b1; end
            endcase
        end else begin
            case (operation)
                3'd0:    shift = 5'd2;
                3'd1:    begin shift = 5'd5; subtract = 1'b1; end
                3'd2:    shift = 5'd12;
                default: begin shift = 5'd16; last = 1'b1; end
            endcase
        end
    end

    assign term = base >> shift;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            base        <= '0;
            bound       <= '0;
            operation   <= '0;
            bound_index <= '0;
            above       <= '0;
            code        <= '0;
            fail        <= 1'b0;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;

            case (phase)
                IDLE: begin
                    if (go) begin
                        base        <= {difference[11:0], 12'b0};
                        bound       <= '0;
                        operation   <= '0;
                        bound_index <= '0;
                        above       <= '0;
                        phase       <= FIRST;
                    end
                end

                FIRST, STEP: begin
                    bound     <= subtract ? bound - term : bound + term;
                    operation <= operation + 1'b1;
                    if (last)
                        phase <= COMPARE;
                end

                COMPARE: begin
                    if (centre >= bound)
                        above <= above + 1'b1;
                    base        <= bound;
                    operation   <= '0;
                    bound_index <= bound_index + 1'b1;
                    phase       <= STEP;

                    // Map nine bounds to codes 0 to 7 and a miss at either end
                    if (bound_index == 4'd8) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        if (difference <= 0) begin
                            code <= 3'd7;
                            fail <= 1'b1;
                        end else if (centre >= bound) begin
                            code <= 3'd7;
                            fail <= above == 4'd8;
                        end else begin
                            code <= above == 4'd0 ? 3'd0 : 3'(above - 4'd1);
                            fail <= above == 4'd0;
                        end
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule

// Triangular spread generator

module spread_triangle (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        run,
    input  logic [2:0]  step,
    input  logic [9:0]  remainder,
    output logic [12:0] offset
);

    localparam logic [10:0] HALF_PERIOD = 11'd781;
    localparam logic [10:0] LAST_PHASE  = 11'd1561;

    logic [10:0] phase, error_sum;
    logic [9:0]  error;
    logic        carry, rising, stepping, step_valid, rising_applied;
    logic [12:0] increment, increment_applied;

    // Spread the remainder evenly over each half period, Bresenham fashion,
    // so that the offset lands exactly on 0 and on the amplitude.
    assign error_sum = {1'b0, error} + {1'b0, remainder};
    assign carry     = error_sum >= HALF_PERIOD;
    assign increment = {10'b0, step} + {12'b0, carry};
    assign rising    = phase < HALF_PERIOD;

    // Run every period begun to its end, so that the offset stops at zero
    assign stepping = run || phase != '0;

    // Apply each step one cycle after it is worked out, to keep the carry off the offset adder
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase             <= '0;
            error             <= '0;
            step_valid        <= 1'b0;
            rising_applied    <= 1'b0;
            increment_applied <= '0;
            offset            <= '0;
        end else if (clear) begin
            phase             <= '0;
            error             <= '0;
            step_valid        <= 1'b0;
            rising_applied    <= 1'b0;
            increment_applied <= '0;
            offset            <= '0;
        end else begin
            if (stepping) begin
                phase <= phase == LAST_PHASE ? 11'd0 : phase + 1'b1;
                error <= carry ? 10'(error_sum - HALF_PERIOD) : error_sum[9:0];
            end
            step_valid        <= stepping;
            rising_applied    <= rising;
            increment_applied <= increment;
            if (step_valid)
                offset <= rising_applied ? offset + increment_applied : offset - increment_applied;
        end
    end

endmodule

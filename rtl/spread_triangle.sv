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
    logic        carry, rising;
    logic [12:0] increment;

    // Spread the remainder evenly over each half period, Bresenham fashion,
    // so that the offset lands exactly on 0 and on the amplitude.
    assign error_sum = {1'b0, error} + {1'b0, remainder};
    assign carry     = error_sum >= HALF_PERIOD;
    assign increment = {10'b0, step} + {12'b0, carry};
    assign rising    = phase < HALF_PERIOD;

    // A period, once begun, always runs to its end so that the offset stops at zero
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= '0;
            error  <= '0;
            offset <= '0;
        end else if (clear) begin
            phase  <= '0;
            error  <= '0;
            offset <= '0;
        end else if (run || phase != '0) begin
            phase  <= phase == LAST_PHASE ? 11'd0 : phase + 1'b1;
            error  <= carry ? 10'(error_sum - HALF_PERIOD) : error_sum[9:0];
            offset <= rising ? offset + increment : offset - increment;
        end
    end

endmodule

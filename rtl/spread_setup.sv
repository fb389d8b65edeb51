// Spread amplitude and centre word

module spread_setup (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        go,
    input  logic [20:0] n_word,
    input  logic [8:0]  depth,
    output logic [20:0] n_centre,
    output logic [2:0]  step,
    output logic [9:0]  remainder,
    output logic        done
);

    // Set half a spread period in reference cycles (32.01 kHz at 50 MHz)
    localparam logic [12:0] HALF_PERIOD = 13'd781;

    typedef enum logic [1:0] {
        IDLE,
        MULTIPLY,
        ROUND,
        DIVIDE
    } phase_t;

    phase_t      phase;
    logic [3:0]  bit_index;
    logic [29:0] product;
    logic [12:0] amplitude, half_amplitude, rest;
    logic [2:0]  quotient;

    assign amplitude = 13'((product + 30'd32768) >> 16);

    // Work out A = N x depth / 2^16, then A / 781 as a step and a remainder
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            bit_index <= '0;
            product   <= '0;
            half_amplitude <= '0;
            rest      <= '0;
            quotient  <= '0;
            n_centre  <= '0;
            step      <= '0;
            remainder <= '0;
            done      <= 1'b0;
        end else if (go) begin
            phase     <= MULTIPLY;
            bit_index <= 4'd8;
            product   <= '0;
            done      <= 1'b0;
        end else begin
            case (phase)
                IDLE: ;

                // Shift and add, most significant bit of the depth first
                MULTIPLY: begin
                    product   <= (product << 1) + (depth[bit_index] ? {9'b0, n_word} : 30'd0);
                    bit_index <= bit_index - 1'b1;
                    if (bit_index == 4'd0)
                        phase <= ROUND;
                end

                ROUND: begin
                    half_amplitude <= amplitude >> 1;
                    rest           <= amplitude;
                    quotient  <= '0;
                    phase     <= DIVIDE;
                end

                // Divide by repeated subtraction, eight steps at most
                DIVIDE: begin
                    if (rest >= HALF_PERIOD) begin
                        rest     <= rest - HALF_PERIOD;
                        quotient <= quotient + 1'b1;
                    end else begin
                        step      <= quotient;
                        remainder <= rest[9:0];
                        n_centre  <= n_word - {8'b0, half_amplitude};
                        done      <= 1'b1;
                        phase     <= IDLE;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule

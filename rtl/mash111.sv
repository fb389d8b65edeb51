// MASH 1-1-1 modulator

module mash111 (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              en,
    input  logic [15:0]       frac,
    output logic signed [3:0] offset
);

    logic [15:0] acc1, acc2, acc3;
    logic        carry1, carry2, carry3;
    logic [16:0] sum1, sum2, sum3;

    // Each stage adds the registered residue of the stage before, so every
    // adder path is one 16-bit add. The carries are realigned by the delay
    // taps below, which costs two cycles of latency.
    assign sum1 = {1'b0, acc1} + {1'b0, frac};
    assign sum2 = {1'b0, acc2} + {1'b0, acc1};
    assign sum3 = {1'b0, acc3} + {1'b0, acc2};

    // Accumulators
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {carry1, acc1} <= '0;
            {carry2, acc2} <= '0;
            {carry3, acc3} <= '0;
        end else if (!en) begin
            {carry1, acc1} <= '0;
            {carry2, acc2} <= '0;
            {carry3, acc3} <= '0;
        end else begin
            {carry1, acc1} <= sum1;
            {carry2, acc2} <= sum2;
            {carry3, acc3} <= sum3;
        end
    end

    // Carry delay taps
    logic [1:0] tap1, tap2, tap3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap1 <= '0;
            tap2 <= '0;
            tap3 <= '0;
        end else if (!en) begin
            tap1 <= '0;
            tap2 <= '0;
            tap3 <= '0;
        end else begin
            tap1 <= {tap1[0], carry1};
            tap2 <= {tap2[0], carry2};
            tap3 <= {tap3[0], carry3};
        end
    end

    // Cancellation network
    logic signed [3:0] term1, term2, term3, combined;

    assign term1 = {3'b000, tap1[1]};
    assign term2 = $signed({3'b000, tap2[0]}) - $signed({3'b000, tap2[1]});
    assign term3 = $signed({3'b000, carry3}) - $signed({2'b00, tap3[0], 1'b0})
                 + $signed({3'b000, tap3[1]});
    assign combined = term1 + term2 + term3;

    // Output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            offset <= '0;
        else if (!en)
            offset <= '0;
        else
            offset <= combined;
    end

endmodule

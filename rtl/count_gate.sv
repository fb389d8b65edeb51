// Feedback counting gate

module count_gate (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        go,
    input  logic        long_gate,
    input  logic [11:0] fb_gray,
    output logic        realign,
    output logic        restart,
    output logic        done,
    output logic [11:0] count
);

    localparam logic [7:0] SHORT_CYCLES = 8'd32;
    localparam logic [7:0] LONG_CYCLES  = 8'd192;

    logic        running;
    logic [7:0]  timer, length;
    logic [11:0] fb_count, mark;

    gray_to_binary #(.WIDTH(12)) u_fb_binary (.gray(fb_gray), .binary(fb_count));

    // Flag the divider's restart edge (E3 after realign rose on E1)
    assign restart = running && timer == 8'd1;

    // Take the marks two edges after the gate opens and closes, because
    // fb_gray holds the count sampled two edges earlier.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            realign <= 1'b0;
            done    <= 1'b0;
            timer   <= '0;
            length  <= SHORT_CYCLES;
            mark    <= '0;
            count   <= '0;
        end else begin
            done <= 1'b0;

            if (clear) begin
                running <= 1'b0;
                realign <= 1'b0;
            end else if (go) begin
                running <= 1'b1;
                realign <= 1'b1;
                timer   <= '0;
                length  <= long_gate ? LONG_CYCLES : SHORT_CYCLES;
            end else if (running) begin
                timer <= timer + 1'b1;
                if (timer == 8'd0)
                    realign <= 1'b0;
                if (timer == 8'd3)
                    mark <= fb_count;
                if (timer == length + 8'd3) begin
                    count   <= fb_count - mark;
                    done    <= 1'b1;
                    running <= 1'b0;
                end
            end
        end
    end

endmodule

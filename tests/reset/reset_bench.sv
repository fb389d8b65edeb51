// Reset bench for cuylo_logic

module reset_bench;

    localparam int RESET_CYCLES = 16;
    localparam int FIRST_CHECK  = 2;
    localparam int LAST_CHECK   = 64;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n;
    logic        late = 1'b0;
    logic        vlow = 1'b0;
    logic        vhigh = 1'b0;
    logic [5:0]  paddr = '0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [15:0] pwdata = '0;

    wire  [15:0] prdata;
    wire         pready;
    wire  [3:0]  band;
    wire  [2:0]  cp_code;
    wire  [4:0]  n;
    wire  [1:0]  force_tap;
    wire         hold;
    wire         realign;
    wire         late_clr;
    wire  [1:0]  wd_bound;
    wire         en;
    wire         settle;
    wire  [6:0]  fine;
    wire         lock;
    wire         lol;

    cuylo_logic dut (.*);

    // Run both clocks through reset, the feedback one off the reference rate
    always #10 ref_clk = !ref_clk;
    always #10.7 fb = !fb;

    // Every output in one word, with names for the report
    localparam int OUTPUTS = 15;
    localparam int BITS = 47;
    wire [BITS-1:0] observed = {prdata, pready, band, cp_code, n, force_tap, hold, realign,
                                late_clr, wd_bound, en, settle, fine, lock, lol};
    string names [OUTPUTS] = '{"prdata", "pready", "band", "cp_code", "n", "force_tap", "hold",
                               "realign", "late_clr", "wd_bound", "en", "settle", "fine", "lock", "lol"};
    int widths [OUTPUTS] = '{16, 1, 4, 3, 5, 2, 1, 1, 1, 2, 1, 1, 7, 1, 1};

    logic [BITS-1:0] ever_unknown = '0;

    function automatic logic [BITS-1:0] unknown_bits(input logic [BITS-1:0] word);
        for (int i = 0; i < BITS; i++)
            unknown_bits[i] = word[i] === 1'bx || word[i] === 1'bz;
    endfunction

    initial begin
        int top, count, total;

        // Assert reset from unknown, with both clocks running
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        $display("reset asserted, holding for %0d reference cycles", RESET_CYCLES);
        repeat (RESET_CYCLES) @(posedge ref_clk);
        #3 rst_n = 1'b1;
        $display("reset released at %0d ns", $time);

        // Collect every output bit seen unknown after release
        repeat (FIRST_CHECK) @(posedge ref_clk);
        for (int cycle = FIRST_CHECK; cycle <= LAST_CHECK; cycle++) begin
            @(negedge ref_clk);
            ever_unknown |= unknown_bits(observed);
        end

        top = BITS;
        total = 0;
        for (int i = 0; i < OUTPUTS; i++) begin
            count = 0;
            for (int j = top - widths[i]; j < top; j++)
                count += ever_unknown[j];
            if (count != 0)
                $display("unknown %s %0d of %0d bits", names[i], count, widths[i]);
            total += count;
            top -= widths[i];
        end
        $display("checked %0d bits from cycle %0d to %0d after release, %0d unknown",
                 BITS, FIRST_CHECK, LAST_CHECK, total);
        $finish;
    end

endmodule

// Divide ratio with spread and MASH

module divide_path (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        calibrate,
    input  logic        mash_en,
    input  logic [20:0] n_word,
    input  logic [12:0] spread_offset,
    output logic [4:0]  n
);

    localparam logic [4:0] CALIBRATION_RATIO = 5'd8;

    // Match the modulator's latency from its fraction input to its output
    localparam int INTEGER_DELAY = 4;

    logic [20:0]       word;
    logic signed [3:0] mash_offset;
    logic [4:0]        integer_delay [INTEGER_DELAY];

    // Take the spread from the whole word, before it splits into n and the fraction
    assign word = n_word - {8'b0, spread_offset};

    mash111 u_mash (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (mash_en),
        .frac   (word[15:0]),
        .offset (mash_offset)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < INTEGER_DELAY; i++)
                integer_delay[i] <= 5'd16;
            n <= CALIBRATION_RATIO;
        end else begin
            integer_delay[0] <= word[20:16];
            for (int i = 1; i < INTEGER_DELAY; i++)
                integer_delay[i] <= integer_delay[i-1];

            if (calibrate)
                n <= CALIBRATION_RATIO;
            else
                n <= 5'($signed({1'b0, integer_delay[INTEGER_DELAY-1]}) + mash_offset);
        end
    end

endmodule

// APB register block

module apb_regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [5:0]  paddr,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,

    output logic        start,
    output logic        lol_clear,
    output logic        spread_en,
    output logic        track_en,
    output logic [4:0]  div_int,
    output logic [15:0] div_frac,
    output logic [8:0]  spread_depth,
    output logic [7:0]  window_length,
    output logic [3:0]  lock_windows,
    output logic [3:0]  unlock_windows,
    output logic [1:0]  wd_bound,

    input  logic        lock,
    input  logic        lol,
    input  logic        busy,
    input  logic        band_fail,
    input  logic        gain_fail,
    input  logic        track_limit,
    input  logic [3:0]  band,
    input  logic [2:0]  cp_code,
    input  logic [6:0]  fine
);

    localparam logic [5:0] ADDR_CTRL     = 6'h00;
    localparam logic [5:0] ADDR_DIV_INT  = 6'h01;
    localparam logic [5:0] ADDR_DIV_FRAC = 6'h02;
    localparam logic [5:0] ADDR_SPREAD   = 6'h03;
    localparam logic [5:0] ADDR_LOCK_CFG = 6'h04;
    localparam logic [5:0] ADDR_WD_BOUND = 6'h05;
    localparam logic [5:0] ADDR_STATUS   = 6'h06;
    localparam logic [5:0] ADDR_CODES    = 6'h07;

    localparam logic [15:0] SPREAD_MAX = 16'd327;

    logic write, accepted, write_refused;

    assign pready = 1'b1;
    assign write  = psel & penable & pwrite;

    // Check the written range
    logic ctrl_ok, div_int_ok, spread_ok, lock_cfg_ok, wd_bound_ok;

    assign ctrl_ok     = pwdata[15:5] == '0;
    assign div_int_ok  = pwdata >= 16'd12 && pwdata <= 16'd18;
    assign spread_ok   = pwdata <= SPREAD_MAX;
    assign lock_cfg_ok = pwdata[7:0] >= 8'd8 && pwdata[11:8] != '0 && pwdata[15:12] != '0;
    assign wd_bound_ok = pwdata[15:2] == '0;

    always_comb begin
        case (paddr)
            ADDR_CTRL:     accepted = ctrl_ok;
            ADDR_DIV_INT:  accepted = div_int_ok;
            ADDR_DIV_FRAC: accepted = 1'b1;
            ADDR_SPREAD:   accepted = spread_ok;
            ADDR_LOCK_CFG: accepted = lock_cfg_ok;
            ADDR_WD_BOUND: accepted = wd_bound_ok;
            default:       accepted = 1'b0;
        endcase
    end

    // Write the registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start          <= 1'b0;
            lol_clear      <= 1'b0;
            spread_en      <= 1'b0;
            track_en       <= 1'b1;
            div_int        <= 5'd16;
            div_frac       <= '0;
            spread_depth   <= '0;
            window_length  <= 8'd32;
            lock_windows   <= 4'd4;
            unlock_windows <= 4'd2;
            wd_bound       <= 2'd1;
            write_refused  <= 1'b0;
        end else begin
            start     <= 1'b0;
            lol_clear <= 1'b0;

            if (write && !accepted) begin
                write_refused <= 1'b1;
            end else if (write) begin
                case (paddr)
                    ADDR_CTRL: begin
                        start     <= pwdata[0];
                        spread_en <= pwdata[1];
                        lol_clear <= pwdata[2];
                        track_en  <= pwdata[3];
                        if (pwdata[4])
                            write_refused <= 1'b0;
                    end
                    ADDR_DIV_INT:  div_int      <= pwdata[4:0];
                    ADDR_DIV_FRAC: div_frac     <= pwdata;
                    ADDR_SPREAD:   spread_depth <= pwdata[8:0];
                    ADDR_LOCK_CFG: begin
                        window_length  <= pwdata[7:0];
                        lock_windows   <= pwdata[11:8];
                        unlock_windows <= pwdata[15:12];
                    end
                    ADDR_WD_BOUND: wd_bound <= pwdata[1:0];
                    default: ;
                endcase
            end
        end
    end

    // Select the read word
    always_comb begin
        prdata = '0;
        if (psel) begin
            case (paddr)
                ADDR_CTRL:     prdata = {12'd0, track_en, 1'b0, spread_en, 1'b0};
                ADDR_DIV_INT:  prdata = {11'd0, div_int};
                ADDR_DIV_FRAC: prdata = div_frac;
                ADDR_SPREAD:   prdata = {7'd0, spread_depth};
                ADDR_LOCK_CFG: prdata = {unlock_windows, lock_windows, window_length};
                ADDR_WD_BOUND: prdata = {14'd0, wd_bound};
                ADDR_STATUS:   prdata = {9'd0, write_refused, track_limit, gain_fail,
                                         band_fail, busy, lol, lock};
                ADDR_CODES:    prdata = {2'd0, fine, cp_code, band};
                default:       prdata = '0;
            endcase
        end
    end

endmodule

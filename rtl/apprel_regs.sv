// Register block on the reference clock.
module apprel_regs (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [3:0]        reg_addr,
    input  logic [7:0]        reg_wdata,
    input  logic              reg_we,
    output logic [7:0]        reg_rdata,

    // STATUS FROM THE SEQUENCER
    input  logic              lock,
    input  logic              cal_fail,
    input  logic              ref_lost,
    input  logic [4:0]        band,
    input  logic [3:0]        rs,
    input  logic [4:0]        vctrl_code,
    input  logic [3:0]        state,

    // CONTROLS
    output logic              start,
    output logic [7:0]        ratio,
    output logic signed [7:0] trim_a,
    output logic signed [7:0] trim_b,
    output logic signed [7:0] trim_c,
    output logic [7:0]        pump_wait,
    output logic [7:0]        monitor_wait,
    output logic [4:0]        window_low,
    output logic [4:0]        window_high,
    output logic              cfg_error
);

    localparam logic [3:0] ADDR_CTRL         = 4'h0;
    localparam logic [3:0] ADDR_RATIO        = 4'h1;
    localparam logic [3:0] ADDR_TRIM_A       = 4'h2;
    localparam logic [3:0] ADDR_TRIM_B       = 4'h3;
    localparam logic [3:0] ADDR_TRIM_C       = 4'h4;
    localparam logic [3:0] ADDR_PUMP_WAIT    = 4'h5;
    localparam logic [3:0] ADDR_MONITOR_WAIT = 4'h6;
    localparam logic [3:0] ADDR_WINDOW_LOW   = 4'h7;
    localparam logic [3:0] ADDR_WINDOW_HIGH  = 4'h8;
    localparam logic [3:0] ADDR_STATUS       = 4'h9;
    localparam logic [3:0] ADDR_BAND         = 4'hA;
    localparam logic [3:0] ADDR_STRENGTH     = 4'hB;
    localparam logic [3:0] ADDR_VCTRL_CODE   = 4'hC;
    localparam logic [3:0] ADDR_STATE        = 4'hD;

    localparam logic [7:0]        RATIO_RESET        = 8'd28;
    localparam logic signed [7:0] TRIM_A_RESET       = 8'sd51;  // 1/8 code
    localparam logic signed [7:0] TRIM_B_RESET       = 8'sd6;   // 1/32 code a band
    localparam logic signed [7:0] TRIM_C_RESET       = 8'sd0;   // 1/32 code a unit of N
    localparam logic [7:0]        PUMP_WAIT_RESET    = 8'd25;   // 8 cycles a unit
    localparam logic [7:0]        MONITOR_WAIT_RESET = 8'd24;
    localparam logic [4:0]        WINDOW_LOW_RESET   = 5'd10;   // 1.05 V
    localparam logic [4:0]        WINDOW_HIGH_RESET  = 5'd19;   // 1.41 V, so VCTRL up to 1.45 V

    logic ratio_legal;

    assign ratio_legal = (ratio >= 8'd24) && (ratio <= 8'd32);
    assign cfg_error   = !ratio_legal;

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start        <= 1'b0;
            ratio        <= RATIO_RESET;
            trim_a       <= TRIM_A_RESET;
            trim_b       <= TRIM_B_RESET;
            trim_c       <= TRIM_C_RESET;
            pump_wait    <= PUMP_WAIT_RESET;
            monitor_wait <= MONITOR_WAIT_RESET;
            window_low   <= WINDOW_LOW_RESET;
            window_high  <= WINDOW_HIGH_RESET;
        end else if (reg_we) begin
            case (reg_addr)
                // An illegal N refuses the start, so the sequence never begins on it.
                ADDR_CTRL:         start <= reg_wdata[0] && ratio_legal;
                ADDR_RATIO:        if (!start) ratio <= reg_wdata;
                ADDR_TRIM_A:       trim_a <= reg_wdata;
                ADDR_TRIM_B:       trim_b <= reg_wdata;
                ADDR_TRIM_C:       trim_c <= reg_wdata;
                ADDR_PUMP_WAIT:    pump_wait <= reg_wdata;
                ADDR_MONITOR_WAIT: monitor_wait <= reg_wdata;
                ADDR_WINDOW_LOW:   window_low <= reg_wdata[4:0];
                ADDR_WINDOW_HIGH:  window_high <= reg_wdata[4:0];
                default: ;
            endcase
        end
    end

    // READ-BACK
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:         reg_rdata = {7'd0, start};
            ADDR_RATIO:        reg_rdata = ratio;
            ADDR_TRIM_A:       reg_rdata = trim_a;
            ADDR_TRIM_B:       reg_rdata = trim_b;
            ADDR_TRIM_C:       reg_rdata = trim_c;
            ADDR_PUMP_WAIT:    reg_rdata = pump_wait;
            ADDR_MONITOR_WAIT: reg_rdata = monitor_wait;
            ADDR_WINDOW_LOW:   reg_rdata = {3'd0, window_low};
            ADDR_WINDOW_HIGH:  reg_rdata = {3'd0, window_high};
            ADDR_STATUS:       reg_rdata = {4'd0, cfg_error, ref_lost, cal_fail, lock};
            ADDR_BAND:         reg_rdata = {3'd0, band};
            ADDR_STRENGTH:     reg_rdata = {4'd0, rs};
            ADDR_VCTRL_CODE:   reg_rdata = {3'd0, vctrl_code};
            ADDR_STATE:        reg_rdata = {4'd0, state};
            default:           reg_rdata = 8'd0;
        endcase
    end

endmodule

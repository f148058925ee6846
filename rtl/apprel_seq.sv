// Start-up sequencer with band search and strength trim.
module apprel_seq (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [7:0]        ratio,
    input  logic signed [7:0] trim_a,
    input  logic signed [7:0] trim_b,
    input  logic signed [7:0] trim_c,
    input  logic [7:0]        pump_wait,
    input  logic              ref_lost,       // synchronised
    input  logic [4:0]        window_low,
    input  logic [4:0]        window_high,

    // MONITOR READS
    output logic              sar_start,
    output logic              sar_single,
    output logic [4:0]        sar_single_code,
    input  logic              sar_busy,
    input  logic              sar_done,
    input  logic [4:0]        sar_result,
    input  logic              sar_above,

    // ANALOG CONTROLS
    output logic              bias_en,
    output logic              mon_en,
    output logic              preset,
    output logic              cp_en,
    output logic [4:0]        band,
    output logic [3:0]        rs,
    output logic [1:0]        p,
    output logic [1:0]        s,

    output logic              in_service,
    output logic              vctrl_out,
    output logic              cal_fail,
    output logic [3:0]        state
);

    localparam logic [3:0] S_IDLE         = 4'd0;
    localparam logic [3:0] S_BIAS         = 4'd1;
    localparam logic [3:0] S_PRESET       = 4'd2;
    localparam logic [3:0] S_PUMP         = 4'd3;
    localparam logic [3:0] S_STEP_PRESET  = 4'd4;
    localparam logic [3:0] S_STEP_RUN     = 4'd5;
    localparam logic [3:0] S_STEP_READ    = 4'd6;
    localparam logic [3:0] S_FINAL_PRESET = 4'd7;
    localparam logic [3:0] S_SERVICE      = 4'd8;
    localparam logic [3:0] S_FAIL         = 4'd9;
    localparam logic [3:0] S_ACQUIRE      = 4'd10;

    localparam int BIAS_CYCLES   = 2048;
    localparam int PRESET_CYCLES = 64;
    localparam int RUN_CYCLES    = 512;

    localparam logic [4:0] FIRST_BAND     = 5'd16;
    localparam logic [4:0] CENTRE_CODE    = 5'd15;  // tap at 1.25 V
    localparam logic [5:0] CENTRE_TWICE   = {CENTRE_CODE, 1'b0} - 6'd1;
    localparam logic [4:0] LOSS_LOW_CODE  = 5'd1;   // 0.69 V
    localparam logic [4:0] LOSS_HIGH_CODE = 5'd29;  // 1.81 V
    localparam logic [3:0] LOWEST_STRENGTH  = 4'd5;
    localparam logic [3:0] HIGHEST_STRENGTH = 4'd15;

    logic [10:0]       timer;
    logic [2:0]        step;
    logic [4:0]        trial;
    logic [4:0]        result;
    logic [4:0]        tested_band;
    logic [4:0]        tested_code;
    logic [5:0]        ratio_latched;
    logic signed [7:0] a_latched;
    logic signed [7:0] b_latched;
    logic signed [7:0] c_latched;
    logic              check_high;
    logic              below_low;
    logic              above_high;
    logic              searching;

    // SEARCH DECISIONS
    logic       too_fast;
    logic [4:0] kept;
    logic       has_neighbour;
    logic [4:0] neighbour;
    logic [4:0] chosen_band;
    logic [4:0] chosen_code;
    logic       chosen_inside;

    // Twice the distance from the middle of a code's step to the centre tap, which is the middle of
    // code 14.5, so a read of 14 and one of 15 tie.
    function automatic logic [5:0] centre_distance(input logic [4:0] code);
        logic [5:0] twice;
        twice = {code, 1'b0};
        if (twice > CENTRE_TWICE)
            centre_distance = twice - CENTRE_TWICE;
        else
            centre_distance = CENTRE_TWICE - twice;
    endfunction

    always_comb begin
        too_fast      = sar_result < CENTRE_CODE;
        kept          = too_fast ? trial : result;
        has_neighbour = too_fast ? (trial != 5'd31) : (trial != 5'd0);
        neighbour     = too_fast ? trial + 5'd1 : trial - 5'd1;

        if (step == 3'd5 && centre_distance(sar_result) < centre_distance(tested_code)) begin
            chosen_band = trial;
            chosen_code = sar_result;
        end else if (step == 3'd5) begin
            chosen_band = tested_band;
            chosen_code = tested_code;
        end else begin
            chosen_band = trial;
            chosen_code = sar_result;
        end
        chosen_inside = (chosen_code >= window_low) && (chosen_code <= window_high);
    end

    // STRENGTH TRIM
    // a is in 1/8 code, b and c in 1/32 code per band or per unit of N. The products are built
    // by shift and add over the first eight cycles of the final preset.
    logic signed [13:0] strength_sum;
    logic signed [13:0] addend;
    logic [7:0]         multiplier;
    logic [2:0]         ratio_distance;
    logic signed [13:0] ratio_addend;
    logic signed [8:0]  strength_rounded;
    logic [3:0]         strength;

    assign ratio_distance   = (ratio_latched >= 6'd28) ? 3'(ratio_latched - 6'd28) : 3'(6'd28 - ratio_latched);
    assign ratio_addend     = (ratio_latched >= 6'd28) ? 14'(c_latched) : -(14'(c_latched));
    assign strength_rounded = 9'((strength_sum + 14'sd16) >>> 5);
    // Codes below 5 are never used, because realignment's stable point moves away from ctr there.
    assign strength = (strength_rounded < $signed({5'd0, LOWEST_STRENGTH}))  ? LOWEST_STRENGTH :
                      (strength_rounded > $signed({5'd0, HIGHEST_STRENGTH})) ? HIGHEST_STRENGTH :
                      strength_rounded[3:0];

    // DIVIDER CODE
    logic [3:0] prescale;

    assign prescale   = ratio_latched[5:2] - 4'd6;
    assign p          = prescale[1:0];
    assign s          = ratio_latched[1:0];
    assign in_service = (state == S_SERVICE);
    assign searching  = (state == S_STEP_PRESET) || (state == S_STEP_RUN) || (state == S_STEP_READ);
    assign vctrl_out  = below_low || above_high;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= S_IDLE;
            timer           <= '0;
            step            <= '0;
            trial           <= FIRST_BAND;
            result          <= '0;
            tested_band     <= '0;
            tested_code     <= '0;
            ratio_latched   <= 6'd28;
            a_latched       <= '0;
            b_latched       <= '0;
            c_latched       <= '0;
            bias_en         <= 1'b0;
            mon_en          <= 1'b0;
            preset          <= 1'b0;
            cp_en           <= 1'b0;
            band            <= FIRST_BAND;
            rs              <= '0;
            cal_fail        <= 1'b0;
            sar_start       <= 1'b0;
            sar_single      <= 1'b0;
            sar_single_code <= LOSS_LOW_CODE;
            check_high      <= 1'b0;
            below_low       <= 1'b0;
            above_high      <= 1'b0;
            strength_sum    <= '0;
            addend          <= '0;
            multiplier      <= '0;
        end else if (!start) begin
            state      <= S_IDLE;
            timer      <= '0;
            bias_en    <= 1'b0;
            mon_en     <= 1'b0;
            preset     <= 1'b0;
            cp_en      <= 1'b0;
            rs         <= '0;
            sar_start  <= 1'b0;
            below_low  <= 1'b0;
            above_high <= 1'b0;
        end else if (ref_lost && searching) begin
            // A read taken after a loss of reference sees VCTRL pumped to its floor, so the search
            // starts again from the first band once the reference is back.
            state     <= S_STEP_PRESET;
            timer     <= '0;
            step      <= '0;
            trial     <= FIRST_BAND;
            result    <= '0;
            band      <= FIRST_BAND;
            preset    <= 1'b1;
            sar_start <= 1'b0;
        end else begin
            sar_start <= 1'b0;

            case (state)
                S_IDLE: begin
                    ratio_latched <= ratio[5:0];
                    a_latched     <= trim_a;
                    b_latched     <= trim_b;
                    c_latched     <= trim_c;
                    cal_fail      <= 1'b0;
                    bias_en       <= 1'b1;
                    mon_en        <= 1'b1;
                    step          <= '0;
                    trial         <= FIRST_BAND;
                    result        <= '0;
                    band          <= FIRST_BAND;
                    timer         <= '0;
                    state         <= S_BIAS;
                end

                S_BIAS: begin
                    if (timer == BIAS_CYCLES - 1) begin
                        timer  <= '0;
                        preset <= 1'b1;
                        state  <= S_PRESET;
                    end else begin
                        timer <= timer + 11'd1;
                    end
                end

                S_PRESET: begin
                    if (timer == PRESET_CYCLES - 1) begin
                        timer <= '0;
                        cp_en <= 1'b1;
                        state <= S_PUMP;
                    end else begin
                        timer <= timer + 11'd1;
                    end
                end

                // Preset stays on while the pump starts from cold, so VCTRL only moves once
                // the pump has had its settling time.
                S_PUMP: begin
                    if (timer >= {pump_wait, 3'b000}) begin
                        timer <= '0;
                        state <= S_STEP_PRESET;
                    end else begin
                        timer <= timer + 11'd1;
                    end
                end

                // A conversion still running from before a restart ends inside the preset.
                S_STEP_PRESET: begin
                    if (sar_busy) begin
                        timer <= '0;
                    end else if (timer == PRESET_CYCLES - 1) begin
                        timer  <= '0;
                        preset <= 1'b0;
                        state  <= S_STEP_RUN;
                    end else begin
                        timer <= timer + 11'd1;
                    end
                end

                S_STEP_RUN: begin
                    if (timer == RUN_CYCLES - 1) begin
                        timer      <= '0;
                        sar_start  <= 1'b1;
                        sar_single <= 1'b0;
                        state      <= S_STEP_READ;
                    end else begin
                        timer <= timer + 11'd1;
                    end
                end

                S_STEP_READ: begin
                    if (sar_done) begin
                        if (step < 3'd4) begin
                            result <= kept;
                            trial  <= kept | (5'b01000 >> step);
                            band   <= kept | (5'b01000 >> step);
                            preset <= 1'b1;
                            step   <= step + 3'd1;
                            state  <= S_STEP_PRESET;
                        end else if (step == 3'd4 && has_neighbour) begin
                            result      <= kept;
                            tested_band <= trial;
                            tested_code <= sar_result;
                            trial       <= neighbour;
                            band        <= neighbour;
                            preset      <= 1'b1;
                            step        <= 3'd5;
                            state       <= S_STEP_PRESET;
                        end else if (chosen_inside) begin
                            band         <= chosen_band;
                            preset       <= 1'b1;
                            strength_sum <= 14'(a_latched) <<< 2;
                            addend       <= 14'(b_latched);
                            multiplier   <= {ratio_distance, chosen_band};
                            state        <= S_FINAL_PRESET;
                        end else begin
                            band     <= chosen_band;
                            cp_en    <= 1'b0;
                            cal_fail <= 1'b1;
                            state    <= S_FAIL;
                        end
                    end
                end

                S_FINAL_PRESET: begin
                    if (timer < 11'd8) begin
                        if (multiplier[0])
                            strength_sum <= strength_sum + addend;
                        multiplier <= multiplier >> 1;
                        addend     <= (timer == 11'd4) ? ratio_addend : addend <<< 1;
                    end

                    if (timer == PRESET_CYCLES - 1) begin
                        timer  <= '0;
                        preset <= 1'b0;
                        state  <= S_ACQUIRE;
                    end else begin
                        timer <= timer + 11'd1;
                    end
                end

                // The pump acquires the frequency alone before realignment is enabled. Realignment
                // removes beta of every cycle's error, so it hides a frequency error from pe_big and
                // the detector and slows the pump's acquisition.
                S_ACQUIRE: begin
                    if (ref_lost) begin
                        timer <= '0;
                    end else if (timer == RUN_CYCLES - 1) begin
                        timer <= '0;
                        rs    <= strength;
                        state <= S_SERVICE;
                    end else begin
                        timer <= timer + 11'd1;
                    end
                end

                // VCTRL against the loss-of-lock limits, one tap after the other
                S_SERVICE: begin
                    if (sar_done) begin
                        if (check_high)
                            above_high <= sar_above;
                        else
                            below_low <= !sar_above;
                        check_high <= !check_high;
                    end else if (!sar_busy && !sar_start) begin
                        sar_start       <= 1'b1;
                        sar_single      <= 1'b1;
                        sar_single_code <= check_high ? LOSS_HIGH_CODE : LOSS_LOW_CODE;
                    end
                end

                S_FAIL: ;

                default: state <= S_IDLE;
            endcase
        end
    end

endmodule

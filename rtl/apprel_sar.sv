// Successive-approximation read of VCTRL through the tap monitor and its comparator.
module apprel_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,          // one-cycle request
    input  logic       single,         // one compare at single_code instead of a conversion
    input  logic [4:0] single_code,
    input  logic [7:0] wait_cycles,    // code change to sample of the synchronised cmp
    input  logic       cmp,            // synchronised, high when VCTRL is above the tap
    output logic [4:0] code,
    output logic       busy,
    output logic       done,
    output logic [4:0] result,
    output logic       above
);

    logic [4:0] bit_mask;
    logic [7:0] wait_count;
    logic       single_run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= 5'd15;
            busy       <= 1'b0;
            done       <= 1'b0;
            result     <= 5'd0;
            above      <= 1'b0;
            bit_mask   <= 5'd0;
            wait_count <= 8'd0;
            single_run <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start && !busy) begin
                busy       <= 1'b1;
                single_run <= single;
                wait_count <= 8'd0;
                bit_mask   <= 5'b10000;
                code       <= single ? single_code : 5'b10000;
            end else if (busy) begin
                if (wait_count < wait_cycles) begin
                    wait_count <= wait_count + 8'd1;
                end else if (single_run) begin
                    above <= cmp;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                end else begin
                    // BIT DECISION
                    wait_count <= 8'd0;
                    bit_mask   <= bit_mask >> 1;
                    if (bit_mask == 5'b00001) begin
                        result <= cmp ? code : (code & ~bit_mask);
                        code   <= cmp ? code : (code & ~bit_mask);
                        busy   <= 1'b0;
                        done   <= 1'b1;
                    end else begin
                        code <= (cmp ? code : (code & ~bit_mask)) | (bit_mask >> 1);
                    end
                end
            end
        end
    end

endmodule

// Lock and loss-of-lock detection on the reference clock.
module apprel_lock (
    input  logic clk,
    input  logic rst_n,
    input  logic run,            // realignment and pump in service
    input  logic restart,        // synchronised ref_lost
    input  logic pe_big,         // synchronised
    input  logic vctrl_out,      // last monitor reading outside the loss-of-lock limits
    output logic locked
);

    localparam int LOCK_CYCLES   = 256;
    localparam int PE_WINDOW     = 64;
    localparam int PE_LIMIT      = 4;
    localparam int OUTSIDE_LIMIT = 64;

    logic [8:0]            clean_count;
    logic [PE_WINDOW-1:0]  pe_history;
    logic [6:0]            pe_count;
    logic [6:0]            outside_count;
    logic                  loss;

    assign loss = (pe_count >= PE_LIMIT) || (outside_count >= OUTSIDE_LIMIT);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean_count   <= '0;
            pe_history    <= '0;
            pe_count      <= '0;
            outside_count <= '0;
            locked        <= 1'b0;
        end else if (!run || restart) begin
            clean_count   <= '0;
            pe_history    <= '0;
            pe_count      <= '0;
            outside_count <= '0;
            locked        <= 1'b0;
        end else begin
            // PE_BIG IN THE LAST 64 CYCLES
            pe_history <= {pe_history[PE_WINDOW-2:0], pe_big};
            pe_count   <= pe_count + {6'd0, pe_big} - {6'd0, pe_history[PE_WINDOW-1]};

            // VCTRL OUTSIDE THE LIMITS
            if (!vctrl_out)
                outside_count <= '0;
            else if (outside_count < OUTSIDE_LIMIT)
                outside_count <= outside_count + 7'd1;

            // LOCK AND LOSS
            if (locked) begin
                if (loss) begin
                    locked      <= 1'b0;
                    clean_count <= '0;
                end
            end else if (pe_big) begin
                clean_count <= '0;
            end else if (clean_count == LOCK_CYCLES - 1) begin
                locked <= 1'b1;
            end else begin
                clean_count <= clean_count + 9'd1;
            end
        end
    end

endmodule

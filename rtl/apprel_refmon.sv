// Reference monitor, clocked by the feedback clock.
module apprel_refmon (
    input  logic fb_clk,
    input  logic rst_n,          // already released on fb_clk
    input  logic enable,         // flop output from the reference domain
    input  logic ref_toggle,     // flips every TOGGLE_CYCLES reference cycles
    output logic ref_lost
);

    // In lock the feedback edge sits on the reference edge, so the synchroniser may take a toggle
    // change one cycle late. The limit covers a toggle period at the fastest feedback clock of a search
    // plus that cycle and the synchroniser.
    localparam int SILENT_LIMIT = 16;
    localparam int RETURN_LIMIT = 4;   // toggle changes after the return before ref_lost clears

    logic       enable_sync;
    logic       toggle_sync;
    logic       toggle_last;
    logic       toggle_seen;
    logic [4:0] silent_count;
    logic [2:0] return_count;

    apprel_sync enable_sync_inst (.clk(fb_clk), .rst_n(rst_n), .d(enable), .q(enable_sync));
    apprel_sync toggle_sync_inst (.clk(fb_clk), .rst_n(rst_n), .d(ref_toggle), .q(toggle_sync));

    assign toggle_seen = toggle_sync ^ toggle_last;

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_last  <= 1'b0;
            silent_count <= '0;
            return_count <= '0;
            ref_lost     <= 1'b0;
        end else begin
            toggle_last <= toggle_sync;

            if (!enable_sync) begin
                silent_count <= '0;
                return_count <= '0;
                ref_lost     <= 1'b0;
            end else if (!ref_lost) begin
                if (toggle_seen)
                    silent_count <= '0;
                else if (silent_count == SILENT_LIMIT - 1)
                    ref_lost <= 1'b1;
                else
                    silent_count <= silent_count + 5'd1;
                return_count <= '0;
            end else begin
                // Hold ref_lost for several toggles after the return, so that the reference domain
                // sees it through its own synchroniser before it clears.
                silent_count <= '0;
                if (toggle_seen) begin
                    if (return_count == RETURN_LIMIT - 1)
                        ref_lost <= 1'b0;
                    else
                        return_count <= return_count + 3'd1;
                end
            end
        end
    end

endmodule

`timescale 1ns / 1fs

// The whole control logic in service, with the feedback clock locked to the reference plus random jitter.
module monitor_tb;

    parameter int LOCKED_CYCLES = 120000;
    parameter int SEED          = 1;
    parameter int JITTER_FS     = 1000;     // rms
    parameter int SERVICE_LIMIT = 10000;    // reference cycles from start to lock
    parameter int LOST_CYCLES   = 50;

    localparam real REFERENCE_NS = 10.0;
    localparam logic [4:0] CENTRE_CODE = 5'd15;

    logic       ref_clk = 1'b0;
    logic       fb_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic       cmp;
    logic       pe_big = 1'b0;

    logic [7:0] reg_rdata;
    logic [4:0] band;
    logic [3:0] rs;
    logic       preset;
    logic       cp_en;
    logic       bias_en;
    logic [1:0] p;
    logic [1:0] s;
    logic [4:0] code;
    logic       mon_en;
    logic       lock;
    logic       cal_fail;
    logic       ref_lost;

    logic   reference_running = 1'b1;
    integer seed = SEED;
    integer false_losses = 0;
    integer lock_drops = 0;
    integer locked_cycles = 0;
    integer detected = 0;
    integer cycle;
    logic   counting = 1'b0;

    apprel_ctrl dut (.*);

    // VCTRL held a little above the centre tap, so every read gives the centre code
    assign cmp = (code <= CENTRE_CODE);

    // CLOCKS
    // Reference edges fall on multiples of 10 ns, feedback edges on the same instants plus jitter.
    initial begin : reference
        forever begin
            #(REFERENCE_NS / 2);
            ref_clk = reference_running;
            #(REFERENCE_NS / 2);
            ref_clk = 1'b0;
        end
    end

    initial begin : feedback
        real    next_edge;
        integer index;
        index = 1;
        forever begin
            next_edge = index * REFERENCE_NS - REFERENCE_NS / 2 + $dist_normal(seed, 0, JITTER_FS) * 1.0e-6;
            #(next_edge - $realtime);
            fb_clk = 1'b1;
            #(REFERENCE_NS / 2);
            fb_clk = 1'b0;
            index = index + 1;
        end
    end

    // WATCH
    always @(posedge ref_lost)
        if (counting) false_losses = false_losses + 1;

    always @(negedge lock)
        if (counting) lock_drops = lock_drops + 1;

    task automatic write(input logic [3:0] address, input logic [7:0] value);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    initial begin
        #22 rst_n = 1'b1;
        repeat (4) @(negedge ref_clk);
        write(4'h1, 8'd28);
        write(4'h0, 8'd1);
        counting = 1'b1;

        // START-UP, THEN SERVICE
        cycle = 0;
        while (!lock && cycle < SERVICE_LIMIT) begin
            @(negedge ref_clk);
            cycle = cycle + 1;
        end
        if (lock) begin
            for (cycle = 0; cycle < LOCKED_CYCLES; cycle = cycle + 1) begin
                @(negedge ref_clk);
                if (lock) locked_cycles = locked_cycles + 1;
            end
        end
        counting = 1'b0;

        // A REAL LOSS IS STILL SEEN
        @(negedge ref_clk);
        reference_running = 1'b0;
        #(LOST_CYCLES * REFERENCE_NS);
        detected = ref_lost && !lock;
        reference_running = 1'b1;

        $display("monitor.false_losses = %0d", false_losses);
        $display("monitor.lock_drops = %0d", lock_drops);
        $display("monitor.locked_cycles = %0d", locked_cycles);
        $display("monitor.detected = %0d", detected);
        $finish;
    end

endmodule

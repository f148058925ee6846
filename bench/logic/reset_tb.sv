`timescale 1ns / 1ps

module reset_tb;

    logic       ref_clk = 1'b0;
    logic       fb_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic       cmp = 1'b0;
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

    integer unknowns = 0;
    integer cycle;
    integer address;

    apprel_ctrl dut (.*);

    always #5 ref_clk = !ref_clk;
    always #5.3 fb_clk = !fb_clk;

    task automatic check(input string name, input logic [7:0] value);
        if ((^value) === 1'bx) begin
            unknowns = unknowns + 1;
            $display("unknown %s = %b at %0t", name, value, $time);
        end
    endtask

    task automatic check_outputs;
        check("band", {3'd0, band});
        check("rs", {4'd0, rs});
        check("preset", {7'd0, preset});
        check("cp_en", {7'd0, cp_en});
        check("bias_en", {7'd0, bias_en});
        check("p", {6'd0, p});
        check("s", {6'd0, s});
        check("code", {3'd0, code});
        check("mon_en", {7'd0, mon_en});
        check("lock", {7'd0, lock});
        check("cal_fail", {7'd0, cal_fail});
        check("ref_lost", {7'd0, ref_lost});
        check("reg_rdata", reg_rdata);
    endtask

    initial begin
        // RESET ASSERTED
        #2 rst_n = 1'b0;
        #1 check_outputs();
        repeat (5) @(negedge ref_clk);
        check_outputs();

        // RELEASED
        rst_n = 1'b1;
        for (cycle = 0; cycle < 50; cycle = cycle + 1) begin
            @(negedge ref_clk);
            check_outputs();
        end

        // EVERY REGISTER
        for (address = 0; address < 16; address = address + 1) begin
            @(negedge ref_clk);
            reg_addr = address[3:0];
            #1 check($sformatf("register %0d", address), reg_rdata);
        end

        $display("rtl.reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

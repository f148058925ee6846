// Control logic of the clock multiplier, clocked by the reference.
module apprel_ctrl (
    input  logic       ref_clk,
    input  logic       fb_clk,        // divided ring clock (fb_pfd)
    input  logic       rst_n,

    // REGISTER BUS
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    // ANALOG TOP
    output logic [4:0] band,
    output logic [3:0] rs,
    output logic       preset,
    output logic       cp_en,
    output logic       bias_en,
    output logic [1:0] p,
    output logic [1:0] s,
    output logic [4:0] code,
    output logic       mon_en,
    input  logic       cmp,
    input  logic       pe_big,

    // STATUS
    output logic       lock,
    output logic       cal_fail,
    output logic       ref_lost
);

    logic              ref_rst_n;
    logic              fb_rst_n;
    logic              start;
    logic [7:0]        ratio;
    logic signed [7:0] trim_a;
    logic signed [7:0] trim_b;
    logic signed [7:0] trim_c;
    logic [7:0]        pump_wait;
    logic [7:0]        monitor_wait;
    logic [4:0]        window_low;
    logic [4:0]        window_high;
    logic              cfg_error;
    logic              cmp_sync;
    logic              pe_big_sync;
    logic              ref_lost_sync;
    logic              sar_start;
    logic              sar_single;
    logic [4:0]        sar_single_code;
    logic              sar_busy;
    logic              sar_done;
    logic [4:0]        sar_result;
    logic              sar_above;
    logic              in_service;
    logic              vctrl_out;
    logic              locked;
    logic [3:0]        state;
    logic [1:0]        toggle_count;
    logic              ref_toggle;

    // RESETS
    // Asserted at once, released on each domain's own clock.
    apprel_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
    apprel_sync fb_reset  (.clk(fb_clk),  .rst_n(rst_n), .d(1'b1), .q(fb_rst_n));

    // ANALOG FLAGS
    apprel_sync cmp_sync_inst    (.clk(ref_clk), .rst_n(ref_rst_n), .d(cmp),      .q(cmp_sync));
    apprel_sync pe_big_sync_inst (.clk(ref_clk), .rst_n(ref_rst_n), .d(pe_big),   .q(pe_big_sync));
    apprel_sync ref_lost_inst    (.clk(ref_clk), .rst_n(ref_rst_n), .d(ref_lost), .q(ref_lost_sync));

    apprel_regs regs (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .reg_rdata    (reg_rdata),
        .lock         (lock),
        .cal_fail     (cal_fail),
        .ref_lost     (ref_lost_sync),
        .band         (band),
        .rs           (rs),
        .vctrl_code   (sar_result),
        .state        (state),
        .start        (start),
        .ratio        (ratio),
        .trim_a       (trim_a),
        .trim_b       (trim_b),
        .trim_c       (trim_c),
        .pump_wait    (pump_wait),
        .monitor_wait (monitor_wait),
        .window_low   (window_low),
        .window_high  (window_high),
        .cfg_error    (cfg_error)
    );

    apprel_seq sequencer (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .start           (start),
        .ratio           (ratio),
        .trim_a          (trim_a),
        .trim_b          (trim_b),
        .trim_c          (trim_c),
        .pump_wait       (pump_wait),
        .ref_lost        (ref_lost_sync),
        .window_low      (window_low),
        .window_high     (window_high),
        .sar_start       (sar_start),
        .sar_single      (sar_single),
        .sar_single_code (sar_single_code),
        .sar_busy        (sar_busy),
        .sar_done        (sar_done),
        .sar_result      (sar_result),
        .sar_above       (sar_above),
        .bias_en         (bias_en),
        .mon_en          (mon_en),
        .preset          (preset),
        .cp_en           (cp_en),
        .band            (band),
        .rs              (rs),
        .p               (p),
        .s               (s),
        .in_service      (in_service),
        .vctrl_out       (vctrl_out),
        .cal_fail        (cal_fail),
        .state           (state)
    );

    apprel_sar sar (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .start       (sar_start),
        .single      (sar_single),
        .single_code (sar_single_code),
        .wait_cycles (monitor_wait),
        .cmp         (cmp_sync),
        .code        (code),
        .busy        (sar_busy),
        .done        (sar_done),
        .result      (sar_result),
        .above       (sar_above)
    );

    apprel_lock lock_detect (
        .clk       (ref_clk),
        .rst_n     (ref_rst_n),
        .run       (in_service),
        .restart   (ref_lost_sync),
        .pe_big    (pe_big_sync),
        .vctrl_out (vctrl_out),
        .locked    (locked)
    );

    // REFERENCE MONITOR
    // The toggle changes every four reference cycles, because the feedback clock that samples it is
    // phase-aligned with the reference in lock. The monitor runs whenever the bias is on.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            toggle_count <= '0;
            ref_toggle   <= 1'b0;
        end else begin
            toggle_count <= toggle_count + 2'd1;
            if (toggle_count == 2'd3)
                ref_toggle <= !ref_toggle;
        end
    end

    apprel_refmon ref_monitor (
        .fb_clk     (fb_clk),
        .rst_n      (fb_rst_n),
        .enable     (bias_en),
        .ref_toggle (ref_toggle),
        .ref_lost   (ref_lost)
    );

    // ref_lost clears lock without waiting for a reference edge that may never come.
    assign lock = locked && !ref_lost;

endmodule

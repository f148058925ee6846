# Control logic through the stock flow

The control logic (top apprel_ctrl) goes from RTL to a routed, filled layout through the kit's stock
OpenROAD flow for ihp-sg13g2, with our settings in flow/config.mk and our constraints in
flow/constraints.sdc. `python3 -m bench.flow` runs the flow into `$SIGNOFF_DIR/flow` (build/flow by
hand), then times the final database again in OpenSTA and prints the four figures of the flow bench.
The flow reads every file in rtl/ through slang when it runs, so a module added there needs no change
to the flow.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| Front end | slang, SYNTH_ARGS = -noabc | SystemVerilog as the logic bench reads it |
| Corners repaired | CORNERS = slow fast, HOLD_SLACK_MARGIN = 0.10 ns | The stock flow repairs one corner otherwise |
| Die and core | 280 x 280 um, core inset 20 um (240 x 240 um) | The kit's power ring needs a core of 100 um or more; about 60 % of the core is cells |
| PLACE_DENSITY | 0.65 | |
| Tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl) | The platform's tracks miss the cells' grid |
| Global route adjustment | 0.3 on Metal2 to Metal5 (flow/fastroute.tcl) | |
| Clock tree | CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100 um, CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4 | Liberty's fanout limit of 8 holds on the tree too, and smaller buffers save power (see below) |
| Fill | sg13g2_fill_1 and sg13g2_fill_2 only | Decap cells break rule M1.b after routing |

## Constraints

Both clocks have a period of 10 ns. They are asynchronous groups, because every crossing between
them passes a two-flop synchroniser (the monitor's enable and reference toggle, and ref_lost). Note
that ref_lost also reaches the lock output and the status read-back through gates alone, as a level
that the reader may see either way at an edge. The constraints carry the 5 % derate (early 0.95,
late 1.05), so the flow repairs against the same derated timing that the bench then judges.

| Ports | Timing | Driver, load | Reason |
|---|---|---|---|
| ref_clk, fb_clk | 10 ns, uncertainty 0.10 ns setup and 0.05 ns hold | sg13g2_buf_4 | Reference input buffer and cml2cmos |
| reg_addr, reg_wdata, reg_we | input delay 3.0 ns max, 0 min, on ref_clk | sg13g2_buf_2 | The bus master is a flop on the reference, whose data may change at the reference edge |
| reg_rdata, lock, cal_fail, ref_lost | output delay 3.0 ns max, 0 min, on ref_clk | 50 fF | Top-level wiring to the master, which samples at the next edge |
| band, rs, preset, cp_en, bias_en, p, s, code, mon_en | output delay 2.0 ns max, 0 min, on ref_clk | 30 fF | A few gates in level_up, swallow_cnt, vctrl_mon, cp and bias behind up to 200 um of wire |
| cmp, pe_big | max delay 2.0 ns to the first flop, no hold check | sg13g2_buf_1 | Asynchronous flags into two-flop synchronisers |
| rst_n | false path | sg13g2_buf_2 | Asserted at once, released through each domain's reset synchroniser |

The analog blocks take their controls as levels that settle over many reference cycles, but the
controls are still held to a synchronous budget so that no bit lags its neighbours by a cycle.

## Timing, routing and power

After the flow, the bench opens the final database (6_final.odb) with the flow's own extraction
(6_final.spef, the platform's RCX rules) in one openroad session for each library, with that library
alone: slow (1.08 V, 125 C) and fast (1.32 V, -40 C). Each session reads the committed constraints,
propagates the clocks and sets the 5 % derate again, so that the check never rests on the constraints
file. setup_slack_ns and hold_slack_ns are the worst of report_worst_slack over both libraries, with
recovery and removal included. check_setup must report nothing, and the bench fails when a driver
other than the clock tree's dummy loads (clkload*) is left without parasitics.

route_violations is the detailed router's last count of violations, or the number of markers in its
DRC report (5_route_drc.rpt) when that is larger. power_mw is report_power at the typical library
(1.2 V, 25 C) with both clocks at 100 MHz and every input at 0.1 transitions a clock period, the
register outputs' activity propagated from there.

The bench exits 1 when a tool is missing, the flow stops or runs past 40 minutes, a report or one of
its sections is missing, a figure cannot be read or is not finite, or parasitics are missing. Every
report is kept in the run folder (sta_timing_slow.log, sta_timing_fast.log, sta_power_typical.log).

doc/logic_layout.png is drawn from 6_final.gds of the run below by flow/layout_png.py in KLayout, with
the metal fill's data types hidden. `python3 -m bench.flow --picture doc/logic_layout.png` makes it again.

## Results

Run `signoff sim runs/flow/apprel.toml flow --corner tt` (a copy of the configuration with the flow's
part added), in runs/flow/sim, on the RTL of revision 09855ed, with two cores for the flow and five
other jobs sharing the machine.

| Figure | Value |
|---|---|
| setup_slack_ns | 1.053 (slow, the register read-back from reg_addr to reg_rdata); 1.876 at fast |
| hold_slack_ns | 0.098 (fast, the pe_big history shift register in the lock detector); 0.300 at slow |
| route_violations | 0, and 0 antenna violations |
| power_mw | 2.90 at typical (flops 68 %, clock tree 20 %, other gates 12 %) |
| Cells, area | 2078 cells and 33176 um2 without fill: 324 flops (15872 um2), 70 clock buffers, 27 clock inverters, 239 repair buffers (45 of them hold delay cells), 1418 other gates |
| Clock tree at slow | ref_clk latency 0.64 to 0.77 ns, fb_clk 0.30 to 0.33 ns |
| Wall time, CPU | 227 s and 375 s for the flow, 2 s for the reports; 3 min 50 s for the whole `signoff sim` |

A run by hand (`python3 -m bench.flow`, in build/flow) gave the same four figures to the last digit, in
272 s of wall time and 400 s of CPU.

The detailed router takes 148 s of the flow's 193 s of stages. Its first iteration leaves 550 to 750
violations, nearly all shorts and spacing on Metal2, and the fourth or fifth iteration clears them.
Most of the hold delay cells sit on the bus inputs, whose minimum input delay of 0 ns meets a clock
that reaches the registers 0.3 to 0.8 ns later.

## Attempts on power and wall time

Every row is met with the first settings, so these runs look for less power and a shorter flow. Each
is the same flow by hand (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` with two cores)
with one setting changed, timed by `python3 -m bench.flow --reports-only` on its folder.

| Run | Change | Setup, hold (ns) | Power (mW) | Cells, area (um2) | Flow wall, CPU (s) |
|---|---|---|---|---|---|
| first settings (`signoff sim` in runs/flow/sim, since run again) | tree builder's own choice, buf_8 root and buf_16 leaves | 1.042, 0.100 | 3.84 | 2064, 35176 | 259, 402 |
| runs/flow/try2 | die 300 x 300 um | 0.944, 0.094 | 3.69 | 2081, 35103 | 251, 390 |
| runs/flow/try3 | CTS_BUF_LIST = buf_2 buf_4 buf_8 | 1.085, 0.096 | 3.27 | 2061, 33664 | 260, 368 |
| runs/flow/try4, adopted | CTS_BUF_LIST = buf_2 buf_4 | 1.053, 0.098 | 2.90 | 2078, 33176 | 257, 398 |

The larger die does not shorten the router, which still needs four to five iterations, so the die
stays at 280 um. With buf_2 and buf_4 alone the clock tree's own power falls from 1.50 to 0.58 mW and
the setup slack stays above 1 ns. The flops' internal power (1.90 mW) is now most of the total. It
comes from clocking every register on every reference edge, and only clock gating in the RTL would cut
it. The lock detector's 64-bit pe_big history alone holds a fifth of the flops.

## What failed

- The first die (160 x 160 um) stopped global placement with GPL-0301 at 239 % utilization. Synthesis
  gave 30,700 um2 of cells, half of it in 322 sg13g2_dfrbpq_1 flops at 49 um2 each. The die is now
  280 x 280 um.
- check_setup reported cmp, pe_big and rst_n without an input delay, and the first flops of the two
  flag synchronisers as unconstrained endpoints. The max delay on the flags also added the capture
  clock's latency (0.44 ns at slow after the tree) to its 2 ns. The flags now have a zero
  input delay as a start for the bound, which ignores clock latency, and rst_n has one under its false
  path. check_setup is clean since.
- Without the derate in the constraints, the flow repaired hold to its 0.10 ns margin on timing
  without derate, and the derated check then gave 0.079 ns at fast (the first `signoff sim` run in
  runs/flow/sim). With the derate in the constraints the flow and the bench agree within 1 ps
  (0.0997 ns in the second run).

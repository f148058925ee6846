# Reference monitor in lock and during the search

The reference monitor is a counter on the feedback clock. A toggle from the reference domain, through a two-flop synchroniser, clears it. When it counts a set number of feedback cycles with no toggle change it sets ref_lost, which clears lock at once. ref_lost stays set until a few toggle changes have been seen after the reference returns, so that the reference domain sees it through its own synchroniser.

## What failed

- False ref_lost in lock. The toggle changed on every reference edge, and in lock the feedback edge sits on the reference edge. The synchroniser's first flop then takes the old or the new toggle value at random, so two samples in a row can be equal and the counter runs on. The plain Icarus testbench `bench/logic/monitor_tb.sv`, with the feedback edges on the reference edges plus 1 ps rms of Gaussian jitter, gave 232 false ref_lost and 134 lock drops in 120,000 cycles of service on the previous RTL. Only 69,859 of those cycles were locked.
- No monitor during the search. The monitor ran only in service. In reference_lost_in_search the reference stopped for 300 cycles 20 cycles before the third search read, ref_lost was never set, and the read would have taken VCTRL at its 0.2 V floor, where the pump had taken it with no reference.

## Fix

- The toggle changes every four reference cycles (a 2-bit counter in the reference domain). A change is then missed at most once and seen on the next feedback edge.
- The silent limit rose from 8 to 16 feedback cycles. With a toggle change every 40 ns, the fastest feedback clock that a search can make (6.61 GHz / 24, band 0 of the fast fit extended to the 2.3 V pump ceiling at -40 C, 2.76 times the reference) gives about 11 cycles between changes, plus 3 for the synchroniser. A pytest checks this against every committed fit.
- ref_lost is held for 4 toggle changes (16 reference cycles) after the return.
- The monitor's enable is bias_en, a flop in the reference domain, so it runs whenever the bias is on and no decoded state crosses clocks.
- A loss seen in any search step (preset, run or read) restarts the search from band 16 with preset, once ref_lost has cleared. A conversion still running from before the loss finishes inside the preset, which is held until it ends. A loss during the pump's acquisition holds its count, so the pump gets all 512 cycles after the return. A loss in service restarts lock detection with the band held, as before.

## Results

| Run | False ref_lost | Lock drops | Cycles locked of 120,000 | Loss after the run seen |
|---|---|---|---|---|
| monitor_tb, previous RTL, 1 ps rms, seed 1 | 232 | 134 | 69,859 | yes |
| monitor_tb, this RTL, 1 ps rms, seed 1 | 0 | 0 | 120,000 | yes |
| monitor_tb, this RTL, 1 ps rms, seeds 7 and 99 | 0 | 0 | 120,000 | yes |
| monitor_tb, this RTL, 5 ps rms, seed 1 | 0 | 0 | 120,000 | yes |
| monitor_tb, this RTL, 20 ps rms, seed 5 | 0 | 0 | 120,000 | yes |

Each monitor_tb run took 1.4 s on Icarus 13. Only the seed-1 run at 1 ps is part of the `rtl` bench (case monitor_jitter). The others were run once by hand with `iverilog -P` overrides.

| Cocotb case (tt fit, N = 28) | Previous RTL | This RTL |
|---|---|---|
| reference_lost_in_search | ref_lost not set within 20 feedback edges | ref_lost after 19 edges, search restarted, lock in band 13 after 9650 cycles |
| reference_lost (42 cycles) | passed | ref_lost after 17 edges, relock 502 cycles after the return |
| reference_lost_long (300 cycles) | not run | ref_lost after 17 edges, relock 940 cycles after the return |

The detection time grew from at most 12 to at most 20 feedback cycles after the last reference edge. The figures come from the cycle model on the committed tt fit, not from a transistor run.

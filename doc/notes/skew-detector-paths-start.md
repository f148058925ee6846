# Start of the detector-path deck

The path-only Monte Carlo (`python3 -m bench.detector_paths`) builds both detector paths of pll_top, each a ring_buf, a cml_dff and a cml2cmos into the pfd, from one ideal clock edge and one ideal data edge. Each block takes 50 uA from an ideal source, and the nets carry pll_top's wire loads.

## What failed

With steady supplies the operating point failed on the first deck (seed 0, no mismatch) with a time step too small at the initial time point in the reference path's ring_buf (x_rb_ref.xq1).

## Cause

The block testbenches of ring_buf, cml_dff and cml2cmos meet the same failure on full supplies, and they start from a supply ramp for that reason.

## Fix

Both supplies and every bias source ramp from zero in 0.5 ns with `uic`. The first clock edge, which stores D low in both flops, comes at 3 ns and the measured edge one 3.2 GHz period later. Moving the first edge to 6 ns changes the stage delays by under 0.5 ps and the difference between the paths by 0.15 ps, so 3 ns is settled enough.

| Run (tt, schematic) | First edge | ref_buf, flop, converter (ps) | fb minus ref, seed 1 (ps) |
|---|---|---|---|
| runs/skew/paths_try (seed 0) and runs/skew/paths_mc (seed 1) | 3 ns | 9.39, 32.65, 208.68 | +17.64 |
| runs/skew/paths_late | 6 ns | 9.47, 32.56, 208.20 | +17.49 |

The delays without mismatch agree with the skew bench (retimer flop 31.8 ps, converter about 205 ps at typical).

## Seed 57

In the 200-seed run (runs/skew/paths_mc), seed 57 stopped at the first time step (0.97 ps) with a time step too small in the feedback converter's second follower (x_c2c_fb.xqgn). The supply ramp does not matter here, because a 2 ns ramp stopped at the same time step. With gear integration the seed ran (fb minus ref -1.00 ps). The deck keeps trap, as every other seed and the skew bench's measured runs use it, and the seed stands as a failure in the record.

| Run (tt, schematic, seed 57) | Integration, ramp | Result |
|---|---|---|
| runs/skew/paths_mc | trap, 0.5 ns | time step too small at 0.97 ps, x_c2c_fb.xqgn |
| runs/skew/paths_seed57_ramp2 | trap, 2 ns | the same |
| runs/skew/paths_seed57_gear | gear, 0.5 ns | -1.00 ps |

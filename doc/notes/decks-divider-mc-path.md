# Divider MC path at slow with the loop's loads

## What failed

The MC path, from the prescaler edge that clocks the counter to MC settled at the prescaler, takes 763 ps at slow for N = 31 on the reworked divider testbench. The architecture's budget is 0.6 ns against a sampling window of three input periods less setup (0.87 ns at 3.2 GHz). The count is still right (31.000), because the prescaler's output delay (65 ps) and the MC path together take 828 ps, 42 ps inside that window.

| Figure at slow, N = 31, 3.2 GHz | Old testbench | Reworked testbench |
|---|---|---|
| count | 31.000 | 31.000 |
| presc_delay_ps | 53.0 | 64.9 |
| mc_path_ps | 656.9 | 763.1 |
| tc_path_ps | 684.8 | 774.2 |
| mc_margin_ps (four periods, no setup) | 540.1 | 422.1 |

The figures come from the schematic (`python3 -m bench.divider --n 31 --jobs 1 --corner slow`). The old testbench already missed the 0.6 ns budget, and the reworked one adds 106 ps.

## Cause

The reworked testbench takes its bias from the bias block, which gives about 45 uA at slow instead of the ideal 50 uA, and loads the converters with the cml_dff that retimes tc, the prescaler's MC input and the top level's wiring (8 fF on each CML net, 15 fF on the prescaler output). The converters' 2.2 kOhm loads also carry the base current of the inputs they drive.

## Fix

Not fixed here. The architecture's fallback is to retime MC in CML inside presc45, which removes the TSPC and converter delay from the window. Note that the testbench's own margin (mc_margin_ps) counts four input periods without setup, which is looser than the architecture's window.

# cml_dff clear pair saturates on rl_pulsegen's clear

## What failed

With the replica flop cleared by rl_pulsegen itself (fed by ref_buf from the reference) instead of 50 Ohm sources, the clr_n device's Vce (vce_clear_pair_min) falls to 0.21 V at typical, 0.07 V at slow and 0.25 V at fast. The testbench with the estimated clear levels gave 0.48, 0.35 and 0.57 V. At slow the device saturates.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| vce_clear_pair_min (V) | 0.481 | 0.213 | 0.353 | 0.075 | 0.573 | 0.248 |
| asserted_clear_margin_v | 0.111 | 0.081 | 0.124 | 0.098 | 0.101 | 0.069 |
| tied_clear_margin_v | 0.220 | 0.198 | 0.207 | 0.158 | 0.238 | 0.236 |

The figures come from the schematic, `python3 -m bench.spice bench/blocks/cml_dff.sp --corner C --cells bias,ring_buf,cml_dff,cml2cmos,ref_buf,rl_pulsegen`.

## Cause

The old testbench held both clear inputs 0.2 V below VCC when idle and never drove clr_n above that. rl_pulsegen's clear outputs swing over the whole 0.45 V below VCC, so clr_n reaches VCC (within 5 mV at typical and slow). With its base at VCC, the collector of the clr_n device sits one load drop below VCC and falls below its base. The note on the cml_dff clear tie-off describes the same saturation in an earlier version, and the slow recovery of the clear level that came with it.

## Fix

Not fixed here, because the schematics are the integrator's. Either rl_pulsegen's clear outputs must stay at least 0.2 V below VCC (a level shift of one diode in its clear follower), or the clr_n device needs a cascode like the clear device has, so that its Vce stays near one Vbe. The replica path testbench shows whether the saturation moves the released-clear margin and the ref_pfd edge.

# Crossing runs

The specification's three corners pair slow devices with heat and fast devices with cold. We also run every
block testbench where those pairings cross, because a CML stage that is slow and cold, or a mirror that is fast
and hot on the low supplies, can fail where neither corner looks.

| Run | MOS, diodes | HBT | Resistors, capacitors | Temperature | VDD, VCC |
|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | -40 C | 1.14 V, 2.375 V |
| fast_hot | ff | bcs | bcs | 125 C | 1.14 V, 2.375 V |
| slow_best_passives | ss | wcs | bcs | 125 C | 1.14 V, 2.375 V |
| fast_worst_passives | ff | bcs | wcs | -40 C | 1.26 V, 2.625 V |

The figures below come from `make crossings` (`python3 -m bench.crossings`), which runs each testbench of
`bench/blocks/` on the schematic netlists at tt and at the four runs above and writes every printed figure to
`runs/crossings/results.md`. It is not part of CI. The pump's own testbench (`cp.sp`, whose enable from cold
takes over 15 minutes at fast) and the older detector testbench (`pfd.sp`, replaced by `pfd_cp.sp`) were left
out of this run.

## Results

Every testbench ran to the end at every crossing, and none stopped with a simulator error. The divider counts
28 in every run and the prescaler divides by 4 and 5 in every run.

| Figure | tt | slow_cold | fast_hot | slow_best_passives | fast_worst_passives |
|---|---|---|---|---|---|
| Bias start from enable, -40 C (us) | 0.93 | 1.15 | 0.79 | 0.93 | 0.94 |
| Bias ib_vco at 27 C (uA) | 50.4 | 46.1 | 55.8 | 56.6 | 45.5 |
| Pump residue at zero offset (fC) | 0.86 | 1.26 | 1.37 | 2.82 | -0.44 |
| Detector and pump gain, per nominal | 1.14 | 1.06 | 1.27 | 1.32 | 0.98 |
| Detector on-time (ps) | 457 | 587 | 467 | 680 | 333 |
| Static offset, against 17.6 ps (ps) | 57.4 | 78.6 | 83.1 | 157.7 | 35.5 |
| Divider tc path margin (ps) | 823 | 411 | 893 | 643 | 938 |
| Ring at band 16, 1.25 V (GHz) | 2.53 | 2.19 | 2.95 | 2.78 | 2.22 |
| Ring swing (mV) | 262 | 256 | 249 | 241 | 289 |
| rl_pulsegen ctr minus pulse centre (ps) | -4.9 | -3.5 | -6.5 | -10.2 | -0.7 |
| cml2cmos rising delay (ps) | 215 | 474 | 184 | 270 | 185 |
| Reference path, replica flop to ref_pfd (ps) | 196 | 446 | 169 | 247 | 170 |
| cmos2cml swing (mV) | 242 | 208 | 237 | 193 | 255 |
| out_buf swing (mV) | 292 | 287 | 225 | 198 | 385 |
| vctrl_mon worst tap settling (ns) | 112 | 117 | 119 | 121 | 157 |

## Findings

- The pump's residue at zero offset is largest with slow devices and low-resistance passives (2.8 fC), and the
  static offset there is nine times the 17.6 ps budget. The static-offset budget is unmet at every corner but
  fast already, so this crossing adds no new failure, but it is the case that the pump's switch rework must be
  checked against. It stays in `signoff/pending` under the static-offset row.
- cml2cmos is 2.2 times slower at slow_cold than at tt, and the reference and feedback paths to the detector
  each grow by about 250 ps. Both paths use the same converter, so the detector's null moves by their
  difference only. The cml_dff testbench's converter, which follows a flop toggling at 1.6 GHz, reaches only
  0.15 V at slow_cold. In the loop the converters see one edge per reference cycle, so this is a property of
  that testbench's clock rather than a loop failure.
- cmos2cml and out_buf lose swing with low-resistance passives (193 and 198 mV). The prescaler and flops they
  drive still switch, since the divider counts right in that run, but the margin is thinner than at any of the
  three corners.
- The vctrl_mon tap settles within 157 ns in every run, inside the SAR's 24-cycle wait (18 cycles of settling).

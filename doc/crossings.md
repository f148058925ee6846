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

After the detector, the pump and rl_pulsegen were redrawn, the five testbenches that contain them were run
again on the new netlists with `python3 -m bench.crossings --jobs 1 --decks
pfd_cp,cml_dff,ref_buf,replica_path,rl_pulsegen`. Rows from that second run are marked (2) below. The
other rows come from the first run and were not repeated. After the detector's flops were made to hold
until the reset, `pfd_cp` alone was run a third time (`--decks pfd_cp --jobs 3`); its rows are marked (3).

## Results

Every testbench ran to the end at every crossing, and none stopped with a simulator error. The divider counts
28 in every run and the prescaler divides by 4 and 5 in every run.

| Figure | tt | slow_cold | fast_hot | slow_best_passives | fast_worst_passives |
|---|---|---|---|---|---|
| Bias start from enable, -40 C (us) | 0.93 | 1.15 | 0.79 | 0.93 | 0.94 |
| Bias ib_vco at 27 C (uA) | 50.4 | 46.1 | 55.8 | 56.6 | 45.5 |
| Pump residue at zero offset (fC) (3) | -0.00 | 0.15 | 0.40 | 0.69 | -0.53 |
| Detector and pump gain, per nominal (3) | 1.11 | 1.01 | 1.21 | 1.23 | 0.99 |
| Detector on-time (ps) (3) | 310 | 315 | 379 | 467 | 221 |
| Static offset, against 17.6 ps (ps) (3) | 13.2 | 20.8 | 33.7 | 49.1 | 38.9 |
| Divider tc path margin (ps) | 823 | 411 | 893 | 643 | 938 |
| Ring at band 16, 1.25 V (GHz) | 2.53 | 2.19 | 2.95 | 2.78 | 2.22 |
| Ring swing (mV) | 262 | 256 | 249 | 241 | 289 |
| rl_pulsegen ctr minus pulse centre (ps) (2) | -25.7 | -24.0 | -21.5 | -27.5 | -27.8 |
| rl_pulsegen pulse width (ps) (2) | 53.3 | 59.2 | 50.3 | 60.3 | 49.5 |
| rl_pulsegen power (mW) (2) | 3.91 | 3.28 | 3.99 | 3.94 | 4.00 |
| Replica cml_dff clr_n device, lowest Vce (V) (2) | 0.21 | 0.25 | 0.12 | 0.14 | 0.22 |
| Replica cml_dff asserted clear over the high clock (mV) (2) | 81 | -15 | 101 | 100 | 68 |
| cml2cmos rising delay (ps) | 215 | 474 | 184 | 270 | 185 |
| Reference path, replica flop to ref_pfd (ps) (2) | 196 | 447 | 169 | 247 | 170 |
| cmos2cml swing (mV) | 242 | 208 | 237 | 193 | 255 |
| out_buf swing (mV) | 292 | 287 | 225 | 198 | 385 |
| vctrl_mon worst tap settling (ns) | 112 | 117 | 119 | 121 | 157 |

## Findings

- The redrawn pump's residue at zero offset is largest with slow devices and low-resistance passives
  (0.69 fC), and the static offset there is 49.1 ps, 2.8 times the 17.6 ps budget. Only tt meets the budget,
  as at the specification's corners, so this crossing adds no new kind of failure, but it is the case that
  more pump current with a scaled filter must be checked against. It stays in `signoff/pending` under the
  static-offset row.
- At slow_cold the replica cml_dff's asserted clear never rises above the high clock (by -15 mV, against
  68 mV or more elsewhere). The replica path testbench still clears the flop there (pulse to q 57 ps, q
  every 9.994 ns), but with no level margin left. We have not yet studied how it clears. This joins the clear
  pair's saturation in `signoff/pending`.
- cml2cmos is 2.2 times slower at slow_cold than at tt, and the reference and feedback paths to the detector
  each grow by about 250 ps. Both paths use the same converter, so the detector's null moves by their
  difference only. The cml_dff testbench's converter, which follows a flop toggling at 1.6 GHz, reaches only
  0.15 V at slow_cold. In the loop the converters see one edge per reference cycle, so this is a property of
  that testbench's clock rather than a loop failure.
- cmos2cml and out_buf lose swing with low-resistance passives (193 and 198 mV). The prescaler and flops they
  drive still switch, since the divider counts right in that run, but the margin is thinner than at any of the
  three corners.
- The vctrl_mon tap settles within 157 ns in every run, inside the SAR's 24-cycle wait (18 cycles of settling).

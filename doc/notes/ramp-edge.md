# Ramps from the window edge

The ramp rows read their own bench, `python3 -m model ramp`. It simulates tuning tables at -40, 27 and 125 C at the corner's process and supplies, runs the model's loop through a calibration at one temperature end and a 10 C/ms ramp to the other, and prints the reference cycles out of lock and the band changes that the two ramps would need.

## Simulations

| Step | Deck | Gives |
|---|---|---|
| Step probe | ring deck, bands 0, 12 and 31 at 1.81 V and -40 C | steps a guessed cycle |
| Tuning tables | ring deck, 62 points, at least 50 steps a measured cycle | all 32 bands at 7 VCTRL points from 0.69 to 1.81 V, at each temperature |
| Detector and pump | pfd and cp deck, -150 to 150 ps | charge against error, pe_big window |
| lpf at its operating point | lpf | R1, C1, C2 |
| Realignment pulse, free run, fine sweep | ring deck at N = 28's band and trimmed code | beta |

The tables hold bands 0 and 31 at every point, band 12 at both ends and the centre, and the weights' bands at the centre of the corner's own temperature, fitted as the ring bench fits its table. The logic reads lock as lost below the 0.69 V tap or above the 1.81 V tap, so the tables end there and no ramp extrapolates while it holds lock. One or two bands at each temperature stay out of the fit as checks. A first run of bands 0, 12 and 31 at 1.81 V and -40 C, where the ring runs fastest, sets the step so that the fastest cycle gets 50 steps, and the bench prints the fewest steps that any measured cycle got.

Realignment is taken as linear in the error with the measured beta, without a whole-period curve. The bench prints the largest error that reaches it during a ramp, so that a ramp run beyond the curve's linear part shows.

## Worst calibration

The search lands within about half a band step of the centre, but the window accepts VCTRL from just above 1.05 V up to 1.45 V, and a calibration can end anywhere in it (design review, R53). For each direction and each N from 24 to 32 the bench takes the band that the search returns at the start temperature and scales its tables so that the calibration settles at the window edge that the drift pushes against: 1.051 V when the ring speeds up on the way (from 125 C) and 1.450 V when it slows down (from -40 C). The settled VCTRL at the other end gives each N a margin to the loss limit, continued along the tables' end segments when it lies beyond them. The N with the least margin is ramped, and a failed calibration at any N is taken first and counts every cycle of its ramp as out of lock.

## Results

`signoff sim` with a copy of signoff/apprel.toml that includes signoff/parts/ramp.toml, schematic netlists, model, trim at the register reset values.

| Figure | tt | slow | fast |
|---|---|---|---|
| Drift of the settled VCTRL, N = 24 to 32, from -40 C (mV) | +337 to +479 | +350 to +573 | +239 to +384 |
| Same from 125 C (mV) | -336 to -548 | -458 to -538 | -225 to -371 |
| N whose edge calibration loses lock, from -40 / 125 C | 27 to 32 / 27 to 32 | all / all | 30 to 32 / none |
| Ramp from -40 C: N, band, end of drift, cycles out of lock | 32, 10, 1.904 V, 256213 | 32, 5, 2.138 V, 810027 | 32, 15, 1.879 V, 171489 |
| Ramp from 125 C: N, band, end of drift, cycles out of lock | 32, 7, 0.553 V, 620671 | 32, 1, 0.252 V, 1015481 | 32, 13, 0.721 V, 0 |
| unlocked_cycles, band_changes | 876884, 2 | 1825508, 2 | 171489, 1 |
| beta at N = 28, trimmed code | 0.2380 (code 9) | 0.2026 (code 7) | 0.1982 (code 10) |
| Fewest steps a measured cycle | 50 (56 a guessed cycle) | 51 (47 a guessed cycle) | 50 (68 a guessed cycle) |
| Largest error reaching realignment (ps) | 1.4 | 25.6 | 14.4 |
| CPU, wall (s) | 402, 239 | 393, 233 | 451, 277 |

The rows are unmet at every corner. The former model bench ramped N = 24 and 32 from the band that the search chose, near 1.25 V, where the tt and fast drift fits. From the window edge the drift fits at tt only up to N = 26, at fast only up to N = 29 from -40 C, and at slow at no N, because the settled VCTRL moves 0.34 to 0.57 V over the range against the 0.25 V that the plan allows (R58). At slow the ring asks for more than the loss limits even from the search's own calibration, as the note on the ramp at slow found. The fix belongs to the ring's temperature drift, not to the bench.

While VCTRL was beyond a limit at slow, the error reaching realignment grew to 25.6 ps, where the linear model shifts the edge by 5.2 ps. That is still inside the hold range of the whole-period curves of the former slow fit (20 ps early, 28 ps late), so the linear model does not hide a loss there.

## What failed

- The first version took 50 steps a guessed cycle for every point. The guess is one rough curve for all corners, and at fast the fewest steps that a measured cycle got was 37 (`signoff sim` of the ramp bench at fast, 195901 cycles out of lock in that run against 171489 with the step set from the probe). The step is now set from the step probe.

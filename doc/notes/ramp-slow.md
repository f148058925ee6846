# Ramp at slow: drift after calibration

Band search leaves VCTRL near 1.25 V, within about half a band step, and accepts the band only when the SAR reads it between 1.05 and 1.45 V. In service the band is held, and lock is lost when VCTRL stays beyond 0.70 or 1.80 V for 64 cycles. Whatever the ring drifts after calibration must therefore fit between the calibrated VCTRL and the limit on the side it moves to. The search does not know the temperature, so one rule has to serve a calibration at 125 C, after which the ring only speeds up and VCTRL falls, and one at -40 C, after which it only rises.

At slow this does not fit. Calibrated at 125 C for N = 32, the search picks band 1, which settles at 1.231 V (read 1.21 V). Held through the ramp, band 1 would need 0.377 V at -40 C (below the tuning table, along its end slope), so the ring asks for 0.85 V of drift against 0.53 V to the low limit. The loop leaves lock for 727255 cycles.

## Band 1 against drift

Figures from the slow tuning table (model/fitted/slow.json), at 125 C:

| Quantity | Band 1 | Architecture rule |
|---|---|---|
| Fine range, 0.80 to 1.70 V | 19.9 % | at least 2 x drift + step + 3 %, so 42.2 % |
| Relative gain K/f at 1.25 V | 0.175 /V | |
| Frequency drift at 1.25 V, 125 to -40 C | +18.0 % | |
| Step to band 2 | 3.2 % | |

The other slow cases have more room. Band 5 at -40 C for N = 32 asks for 0.53 V (1.207 to 1.737 V), and at N = 24 the drift is 10 to 12 %, which the present search holds in both directions (band 10 from 125 C ends at 0.786 V, band 13 from -40 C at 1.596 V). At tt and fast the largest drift at 3.2 GHz is 13.1 and 10.1 %.

## Which bands would hold

We ran the model's ramp with the band forced, from the fitted slow parameters (model.logic.run_cycles through acquisition and the 10 C/ms ramp, trim at the register reset values, code 6).

| Band | Settled at 125 C (read) | Settled at -40 C (read) | Cycles out of lock, 125 to -40 C | Cycles out of lock, -40 to 125 C |
|---|---|---|---|---|
| 0 | 1.062 V (1.05, accepted) | 0.150 V | 1077233 | not run |
| 1 | 1.231 V (1.21, accepted) | 0.377 V | 727255 | not run |
| 2 | 1.401 V (1.37, accepted) | 0.595 V (below the table) | 269398 | 269824, acquisition fails |
| 3 | 1.538 V (1.53) | 0.817 V (0.81) | 0 | 0 |
| 4 | 1.631 V (1.61) | 0.998 V (0.97) | 0 | 0 |
| 5 | beyond 1.70 V | 1.207 V (1.17, accepted) | not run | 0 |
| 6 | | 1.374 V (1.37, accepted) | | 135452 |
| 7 | | 1.490 V (1.45, accepted) | | 597508 |

Bands 3 and 4 hold both ramps. Band 4 is the one the search returns at 27 C (1.249 V), so the band that serves the whole range is the one centred near mid-temperature. At either end it reads outside the accepted window, and a band nearer the centre is there (band 1 at 125 C, band 5 at -40 C). Every band that the window accepts at 125 C leaves lock on the way to -40 C, the best of them (band 2) for 269398 cycles.

## Attempt 1: nearest the centre among accepted bands

A search that reads every band and keeps, among those inside the window, the one nearest 1.25 V. We evaluated it against the present search (binary search, then the last band or its neighbour) at tt, slow and fast, at -40, 27 and 125 C and N = 24 to 32, from the fitted tables. The two agree at all 81 points, because the settled VCTRL rises monotonically with the band code, so the present search already ends on the band nearest the centre. The ramp figure stays at 727255 cycles and one band change at slow. The change was not carried into the RTL or the model, since it would change no choice.

## Attempt 2: another search target

The search target (the centre tap) was moved along vctrl_mon's taps from 1.09 to 1.53 V, with every band accepted, and the four ramps run from the fitted tables.

| Target | slow, N = 24 from -40 / 125 C | slow, N = 32 from -40 / 125 C | tt, all four |
|---|---|---|---|
| 1.09 V | 0 / 351509 | 0 / 1077233 | N = 32 from 125 C: 481296 |
| 1.17 V | 0 / 351509 | 0 / 727255 | N = 32 from 125 C: 481296 |
| 1.25 V (present) | 0 / 0 | 0 / 727255 | 0 |
| 1.33 V | 0 / 0 | 135452 / 269398 | 0 |
| 1.41 V | 0 / 0 | 135452 / 269398 | N = 32 from -40 C: 309206 |
| 1.49 V | 205715 / 0 | 597508 / 0 | 813510 in two ramps from -40 C |
| 1.53 V | 205715 / 0 | 597508 / 0 | not run |

No fixed target holds both slow ramps at N = 32. A calibration at 125 C holds from 1.54 V (band 3) but not from 1.40 V (band 2), and one at -40 C holds from 1.21 V (band 5) but not from 1.37 V (band 6). The search places VCTRL within about 85 mV of its target, so no target can serve both ends. At tt only 1.25 and 1.33 V hold all four, so there is no room to move the target either way. A window change alone decides only between lock and cal_fail and cannot help.

A target that follows temperature would hold. With 1.25 V at -40 C and 1.49 V at 125 C (about +1.5 mV/C), all twelve ramps at the three corners give 0 cycles out of lock and no band change. The closest margin is tt, N = 32, from -40 C, which ends at 1.793 V as it does now. The IP has no temperature input, so this needs either vctrl_mon's ladder fed with a PTAT share or a temperature sensor read by the logic. Neither circuit exists, and we did not pursue it.

## Attempt 3: what the ring needs

The slow tables were changed in two ways and the four slow ramps run with the present logic and window.

- The gain of every band was scaled by k about its frequency at 1.25 V, at all three temperatures. This keeps the band centres, the drift in frequency and the band step.
- The difference of the -40 and 125 C tables from the 27 C table was scaled by d, which shrinks the drift and keeps the gain.

| Change | Cycles out of lock, slow, four ramps | N = 32 from 125 C ends at |
|---|---|---|
| none | 727255 | 0.378 V |
| k = 1.3 | 374942 | 0.579 V |
| k = 1.5 | 116394 | 0.669 V |
| k = 1.6 | 0 | 0.705 V |
| k = 1.7 | 0 | 0.737 V |
| k = 2.0 | 0 | 0.814 V |
| d = 0.8 | 167302 | 0.648 V |
| d = 0.65 | 48044 | 0.688 V |
| d = 0.6 | 0 | 0.701 V |
| d = 0.55 | 0 | 0.931 V (band 3) |

The threshold is k = 1.6 or d = 0.6, each with only a few mV to the limit. Those ends lie below the table's 0.80 V, where the model follows the end slope, so we take k = 1.7 or d = 0.55 as the figures. For band 1 at slow and 125 C, k = 1.7 means a relative gain of 0.30 /V at 1.25 V (0.175 now) and a fine range of 36 % over 0.80 to 1.70 V (19.9 % now). d = 0.55 means a drift of 9.9 % at 1.25 V from 125 to -40 C (18.0 % now). The present trim then gives 6.11 MHz at N = 24 with k = 1.7, above the 6 MHz limit, so the trim must be fitted again. With code 6 at every N the slow bandwidth is 5.54, 5.42 and 5.21 MHz at N = 24, 28 and 32 with peaking below 0.1 dB.

## Result

The ramp rows stay unmet at slow. No band search or window in the logic can meet them, because at slow the ring's fine range is smaller than the drift in both directions and the logic cannot tell which end it was calibrated at. The fix belongs to the ring (design review, R26): a relative gain of about 0.30 /V near 3.2 GHz at slow, or about half the present temperature drift. A larger gain also helps the top band at slow, which falls short of 4.6 GHz inside the window. No file of the design, the logic or the model was changed.

## Runs

- `signoff sim signoff/apprel.toml model --corner slow --out runs/model_slow_base` on this revision: jtf_bw_mhz = 5.42, jtf_peak_db = 0.05, ramp_unlocked_cycles = 727255, ramp_band_changes = 1 (model). Its fitted tables equal model/fitted/slow.json to 2e-15.
- Every other figure above comes from Python scripts in runs/analysis that load model/fitted/{tt,slow,fast}.json and call model.logic (band_search, ramp, run_cycles) with the trim's reset values. They ran no transistor simulation.
- `signoff sim signoff/apprel.toml rtl --corner tt --out runs/rtl_tt_base` on the unchanged logic: failures = 0, reset_unknowns = 0.
- No model bench was run at tt or fast, since their tables and logic did not change.

# Lock test and pump gain of the split run

The loop bench judges lock on the ten transistor cycles of the split run (see the note on the split run of
the closed loop), and two guard rows read the detector, pump and filter: settled_charge and
pump_response. All three could pass a loop that was not settled or a pump whose gain was wrong.

## What failed

- The lock test counted ring cycles between feedback edges. The feedback divider makes every such count
  N by construction, so a ring that gained or lost cycles on the reference still passed the count.
- The lock test's 1 mV limit on VCTRL over ten cycles allows 6.8 fC a cycle on 61.5 pF, and its window
  began at the stand-in's preset. A run at typical that still drew 0.24 fC a cycle (12 ps of pump
  on-time) passed.
- settled_charge read the last ten cycles of the last settling run on the stand-in. The settling runs
  stop once that charge is within 1 ps, so the row passed whenever settling stopped early enough.
- pump_response divided the filter charge of cycles 1 to 5 after a +100 ps step by the nominal pump
  current times the raw phase error. The pump's residue at the settled error then counts as gain, and the
  figure moves with the step's sign: about 1.5 from +100 ps and about 0.3 from -60 ps at typical, and
  about 0.1 at slow from -100 ps.
- The ring bench's correction curve for the stand-in took 11 ngspice runs (the recorded pulse, a free
  run and one run a pulse position) at 1 ps steps, 452 s of CPU at typical in the split-run note's runs.

## Fix

- Ring cycles are counted between successive reference edges at the detector (ref_pfd). All reference
  edges are moved by one common amount to half a ring period from the ring's mean phase at them, so that
  a ring crossing sitting on a reference edge does not count its own jitter as a slip.
- The lock test also needs the mean net filter charge of the ten transistor cycles within 2 ps of pump
  on-time a cycle (charge over 20 uA). The steady error (within 2 ps), the 25 ps mean, the 1 mV VCTRL
  span and the right-sign test on the realignment pulses stay as they were. The log gives each part with
  its value and verdict.
- settled_charge (offset_drift_ps) reads that same net charge of the ten transistor cycles.
- A second step run starts 60 ps before the expected settled error, alongside the +100 ps run with two
  jobs. pump_gain_ratio is the least-squares slope of the charge of cycles 1 to 5 of both runs against
  their phase error less the last settling run's mean error, through zero, per nominal pump charge. The
  step runs are seven cycles long, one less than before, which is all that five pumped cycles need.
- The correction curve comes from one pulse train of 16 pulses, six ring periods apart, on the ring deck
  at 3 ps steps, with rl_pulsegen's recorded pulse. Each pulse moves every later crossing by its own
  correction and pulls the next pulses towards the stable point, so a first train placed every pulse
  within 2 to 40 ps of its aim and left a 39 ps gap in the stretch where the loop runs. A guide train of
  eight pulses now gives the moves and the creep of the ring's period first, and the pulses of the main
  train land within about 10 ps of their aim (the free run, guide and main train use the model bench's
  pulse-train functions).
- When one of two runs made alongside fails, the other's ngspice run is stopped at once, and the bench
  exits 1 with the CPU it used. The divider bench likewise stops at its first failed ratio.
- The model's fitted file for the phase-step comparison is read through `model.parameters.load_fitted`,
  which refuses a fit made on other netlists than the bench's.

## Figures

Ring bench fit at typical, band 13, VCTRL 1.2943 V, code 8 (runs/loop/fit_try, `build/` schematic
netlists, one job).

| Curve | CPU (s) | Stable point (ps) | beta | Hold early, late (ps) | Positions in the loop's stretch (ps) |
|---|---|---|---|---|---|
| One train, no guide | 139 | 22.9 | 0.252 | 17.6, 17.7 | 25, 64, 79, 87, 103 |
| Guide and main train | 206 | 22.6 | 0.238 | 16.5, 18.6 | 23, 41, 54, 67, 79, 91, 111 |

The gain runs took another 19 to 22 s. The pulse record took 41 s of the 206 s, the free run 9 s, the
guide train 58 s and the main train 99 s.

The loop bench with these changes (`signoff sim signoff/apprel.toml loop --corner C`, runs/loop/tt and
runs/loop/slow, schematic netlists, two jobs, N = 28, code 8) gave the following. Fast was not run.

| Figure | tt | slow |
|---|---|---|
| Correction curve: stable point, beta, hold early and late (ps) | 22.7, 0.265, 16.5, 18.0 | 31.6, 0.200, 23.2, 27.8 |
| Step runs: pumped errors, late and early (ps) | +69.5 to +4.3, -76.6 to -48.0 | +46.9 to -10.0, -100.0 to -55.4 |
| Charge per nominal pump against the raw error, late and early | 1.59, 0.91 | 3.69, 0.51 |
| Settled error of the last settling run (ps) | -11.5 | -31.3 |
| Charge per nominal pump against the error less the settled error, late and early | 1.20, 1.11 | 1.04, 0.87 |
| pump_gain_ratio, both runs | 1.133 | 0.934 |
| Straight line through both runs, free intercept: gain, zero charge (ps) | 1.134, -13.4 | 0.937, -35.3 |
| Settling runs: mean of the last ten errors (ps), charge (ps) | -10.8, +3.09; -11.5, +2.06 | -32.1, +2.68; -31.3, +4.48 |
| Judged transistor run (made again, VCTRL and C1 moved) | -419 uV | -739 uV |
| Its errors (ps), largest departure from the mean | -10.0 to -7.8, 0.47 | -30.5 to -28.5, 0.80 |
| Mean error (ps) | -7.7 | -29.1 (fails the 25 ps) |
| Net charge of the ten transistor cycles (offset_drift_ps) | +0.16 fC a cycle, +7.56 ps | +0.15 fC a cycle, +7.61 ps |
| VCTRL span (mV), ring cycles between reference edges | 0.146, 28 in every cycle | 0.180, 28 in every cycle |
| locked | 0 (net charge) | 0 (mean error and net charge) |
| spur_dbc, power_mw, step_mismatch_pct | -46.95 dBc, 39.87 mW, 10.2 % | -36.34 dBc, 32.99 mW, 4.8 % |

The typical run passes every part of the lock test that the bench had before, so the old test would have
called it locked. It still draws 0.16 fC a cycle at -7.7 ps, where the step runs' gain of 1.13 would give
-0.17 fC, so the transistor pump carries about +0.33 fC of residue in the loop, and the loop is still moving
towards about -14 ps on C1's time constant. At slow the raw ratio reads 3.69 or 0.51 by the step's sign,
and the regression about the settled error 0.93. The phase-step responses were 8.23, 7.63, 6.95, 6.29 and
5.65 ps on transistors against 8.23, 7.36, 6.46, 5.60 and 4.81 ps in the model at tt, and 10.24, 9.16,
8.04, 6.96 and 5.90 ps against 10.00, 8.77, 7.58, 6.47 and 5.48 ps at slow.

## Cost

The bench took 2139 s of CPU and 1581 s of wall time at typical before the ring input's nodesets
(runs/loop/tt_first, the same figures but a pump_gain_ratio of 1.13266 against 1.13275), 2351 s and 1708 s
at typical with them on a busier machine, and 1881 s and 1368 s at slow. The runs' own times in the first
typical run and at slow, from their files (wall time, about their CPU on the loaded machine), were as
follows.

| Step | tt (s) | slow (s) |
|---|---|---|
| Power-up: ramp, bias, ring, power-up run | 14, 2, 5, 142 | 11, 1, 5, 132 |
| Open run | 186 | 172 |
| Ring bench: gain, pulse record, free run, guide train, main train | 25, 37, 10, 74, 98 | 19, 35, 8, 54, 88 |
| Step runs, late and early (alongside) | 106, 111 | 73, 70 |
| Settling runs | 144, 143 | 114, 116 |
| First transistor run, 10 cycles | 410 | 363 |
| Phase-step run, 5 cycles (alongside the first) | 286 | 242 |
| Transistor run made again, 10 cycles | 424 | 381 |

Without the run made again, which only a first run still moving asks for, the bench takes about 1700 s
at typical and 1500 s at slow. The curve saves about 210 s against the earlier ring bench fit, and the
early step run costs 70 to 110 s. The three transistor runs are 55 % of the whole.

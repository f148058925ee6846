# Jitter bench

The jitter row reads its own bench, `python3 -m model jitter`, which simulates at the corner in hand what the estimate needs and nothing else. The figure is still an estimate: ngspice has no periodic noise analysis, so the bench combines the ring's impulse sensitivity with stationary noise densities through the sampled loop model, as the design notes on the jitter estimate of a realigned ring describe, and evaluates `model.bench.jitter_estimate`.

## Simulations

For each N that it evaluates, the bench runs:

| Step | Deck | Gives |
|---|---|---|
| Tuning table at the corner's temperature | ring deck, 23 points, 30 steps a guessed cycle | band search, lock VCTRL, ring gain |
| Realignment pulse | rl_pulsegen deck | idle levels and pulse shape |
| Free run and fine sweep at the trimmed code | ring deck with recorded pulses | beta |
| Detector and pump | pfd and cp deck, -150 to 150 ps | gain near zero, on-time |
| lpf at its operating point | lpf | R1, C1, C2 |
| 60 charge kicks, 20 phases on ph0p, es0 and ec0, in four runs | ring deck, 120 steps a period | sensitivity of each node |
| Short free run | ring deck, 50 steps a guessed period | mean emitter level of both pairs, mean load drop |
| Seven .noise runs | vco_vi, bias, cp and tail copies | densities |

The band, lock VCTRL, code, beta, kicks and noise all belong to the N evaluated. The signal tail's sensitivity has two peaks of about 1700 s/C, each about a tenth of a period wide, which the 12 phases of the stored tt fit sample once each. Its mean, a small difference of large parts, sets the largest term, so the bench kicks at 20 phases. CI evaluates N = 24 alone, because three N do not fit in 10 minutes of CPU (N = 24 alone took 419 s at tt, and all three 827 s). In the former model bench N = 24 gave the largest estimate at tt and fast, and N = 32 at slow. `make jitter-sweep` runs N = 24, 28 and 32 at every corner.

## What the estimate counts

The former estimate put the noise of vco_vi and the ring's mirror diodes on the four signal tails alone. The cross-coupled tails follow icc, which shares the reference and the steering current with isig, and their mean sensitivity is larger and of the other sign (-350 against +246 s/C at tt, N = 24). The noise deck now carries a tail copy on icc beside the one on isig, and two more outputs give the sum and the difference of the two copies' currents, so that `.noise` alone gives the cross term:

- shared noise on a signal tail: the isig copy less a gated copy's own noise
- shared noise on a cross-coupled tail: the icc copy less a gated copy's own noise
- cross term: a quarter of the sum less the difference

These are weighted by the mean sensitivities (h_s, h_c) and handed to `jitter_estimate` as the density on the signal tails that moves the ring by as much, S_s + (h_c/h_s)^2 S_c + 2 (h_c/h_s) S_sc. Each copy's own noise is taken out because the ring's white and flicker terms already count it once per tail.

Three more sources were typed in or left out before and are now taken from the corner:

- vco_vi's 50 uA reference comes from the bias block, as in the loop, so the bias block's noise is in the shared term.
- The tail copies' drains sit at the pairs' mean emitter level and the load resistor at its mean drop, both measured over whole cycles of the ring at the lock point (1.580 and 1.603 V and 155 mV at tt, against 1.45 V and 130 mV typed before).
- The jitter transfer uses R1, C1 and C2 of lpf at the corner's temperature.

Still left out: the timing noise of the realignment pulse itself (ref_buf and rl_pulsegen), which reaches the ring's edge through beta as reference noise does, the HBTs' base shot noise and base resistance, and the noise of the pump's reference current, whose deck keeps an ideal 20 uA. The filter's thermal term in `jitter_estimate` uses the nominal R1 of 12 kOhm, which the tt run measured as 12.001 kOhm.

## Results

`signoff sim` with a copy of signoff/apprel.toml that includes signoff/parts/jitter.toml, schematic netlists, model estimate, N = 24, trim at the register reset values (a = 6.375, b = 0.1875, c = 0).

| Figure | tt | slow | fast |
|---|---|---|---|
| Band, code, beta | 18, 10, 0.2245 | 10, 8, 0.2406 | 25, 11, 0.1810 |
| Mean sensitivity, signal and cross-coupled tail (s/C) | +246, -350 | +263, -316 | +214, -357 |
| Emitter levels (V), load drop (mV) | 1.580, 1.603, 155 | 1.539, 1.567, 143 | 1.652, 1.669, 171 |
| Detector gain (fC/ns), on-time (ps) | 22.02, 318 | 20.52, 478 | 24.01, 226 |
| R1 (kOhm), C1, C2 (pF) | 12.00, 59.99, 1.514 | 13.46, 66.01, 1.664 | 10.70, 53.99, 1.364 |
| Ring white (ps) | 3.540 | 3.553 | 3.716 |
| Ring tails, flicker | 0.753 | 0.599 | 0.978 |
| vco_vi, mirror diodes and bias, both kinds of tail | 7.435 | 6.095 | 9.511 |
| Filter, pump, reference | 0.201, 0.109, 0.116 | 0.217, 0.139, 0.119 | 0.223, 0.101, 0.108 |
| rms_ps, estimate | 8.273 | 7.086 | 10.261 |
| Same with the shared noise on the signal tails alone | 7.811 | 7.598 | 8.246 |
| CPU, wall (s) | 419, 225 | 452, 237 | 537, 287 |

Counting the cross-coupled tails raises the estimate by 0.46 ps at tt and 2.0 ps at fast, and lowers it by 0.51 ps at slow, where more of the two sides' noise cancels through the cross term. The row stays unmet at every corner, and the shared tail noise is most of the total (design review, R54). The fast corner's figure rose from 6.56 ps in the former model bench to 10.26 ps, of which 8.25 ps remain with the signal tails alone. That run differs from the former one in the bias block's noise, the measured operating point, the trimmed code (11 against 7) and the sensitivity of N = 24's own band, and we have not separated these.

The sweep of all three N at tt (`python3 -m model jitter --corner tt --n 24 28 32`, schematic, 827 s of CPU, 428 s of wall time with two workers) repeats N = 24 exactly and puts it worst:

| N | Band, code, beta | Mean sensitivity, signal and cross-coupled tail (s/C) | Ring white (ps) | Shared tail noise (ps) | rms_ps | Signal tails alone |
|---|---|---|---|---|---|---|
| 24 | 18, 10, 0.2245 | +246, -350 | 3.540 | 7.435 | 8.273 | 7.811 |
| 28 | 13, 9, 0.2381 | +242, -328 | 3.322 | 6.705 | 7.519 | 7.332 |
| 32 | 9, 8, 0.2409 | +236, -303 | 3.146 | 6.220 | 7.005 | 7.104 |

At slow (`python3 -m model jitter --corner slow --n 24 28 32`, schematic, 869 s of CPU, 444 s of wall time) N = 28 is worst by 0.09 ps, so the CI figure at slow is 1.3 % below the sweep's:

| N | Band, code, beta | Mean sensitivity, signal and cross-coupled tail (s/C) | Ring white (ps) | Shared tail noise (ps) | rms_ps | Signal tails alone |
|---|---|---|---|---|---|---|
| 24 | 10, 8, 0.2406 | +263, -316 | 3.553 | 6.095 | 7.086 | 7.598 |
| 28 | 5, 7, 0.2032 | +232, -276 | 3.521 | 6.216 | 7.178 | 7.805 |
| 32 | 1, 7, 0.2103 | +211, -245 | 3.132 | 5.469 | 6.333 | 6.985 |

At fast (`python3 -m model jitter --corner fast --n 24 28 32`, schematic, 1214 s of CPU, 633 s of wall time) N = 24 is worst, as at tt:

| N | Band, code, beta | Mean sensitivity, signal and cross-coupled tail (s/C) | Ring white (ps) | Shared tail noise (ps) | rms_ps | Signal tails alone |
|---|---|---|---|---|---|---|
| 24 | 25, 11, 0.1810 | +214, -357 | 3.716 | 9.511 | 10.261 | 8.246 |
| 28 | 20, 10, 0.1980 | +213, -345 | 3.547 | 8.613 | 9.361 | 7.755 |
| 32 | 16, 9, 0.2380 | +208, -326 | 3.185 | 7.048 | 7.772 | 6.685 |

## What failed

- The first version ran the detector deck at five offsets (-100 to 100 ps), which puts the zero-offset cycle at 100 ns. ngspice stopped there with a time step too small at the preset source's branch (`python3 -m model.jitter --corner tt`, tt, schematic). The cause was not traced. The bench now runs the deck's full seven offsets, whose zero-offset cycle starts at 120 ns, as the model bench's full fit does.
- At slow (N = 24, band 10) the 60 kicks of one run were aimed from the free run's period, 414.9 ps, while the ring's period in the kick run crept from 414.8 ps over its first eight periods to 415.5 ps a hundred periods later and 415.8 ps after 250. The kicks walked 0.39 of a period late, their measured phases covered only 0.03 to 0.59 of the period, and the sensitivity's moments refused the gap (`signoff sim` of the jitter bench at slow). We take the creep to be the slow settling of the ring's bias after the operating point, which the model's fine sweeps also met, but we did not trace it, and the free run is too short to show it. At tt the same walk left no gap the check could see, but the signal tail's mean came out at +94 s/C (code 7) against +246 s/C from four runs (code 10), and the estimate at 7.94 ps against 8.27 ps. The kicks now run in four transients of 15, each spanning the whole period, so each walks about a quarter as far.

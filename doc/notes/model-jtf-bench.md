# Model bench: jitter transfer only

The model bench (`python3 -m model jtf`) prints the two jitter-transfer rows, jtf_bw_mhz and jtf_peak_db, as the worst of N = 24, 28 and 32 with the trim's reset values. The jitter and ramp rows are benches of their own (`python3 -m model jitter` and `python3 -m model ramp`), so the strength fault reruns only this bench.

## What it simulates

Everything comes from the corner in hand, on the netlists that signoff passes to the bench.

| Quantity | Simulation |
|---|---|
| Tuning table at the corner's own temperature | ring_vco with vco_vi and level_up, fitted as the ring bench's band table, 22 points in three ngspice runs |
| Band, settled VCTRL and ring gain for each N | band search on that table, gain at the settled VCTRL |
| Trimmed code at N = 24, 28 and 32 | trim law with the reset values of model/fitted/trim.json |
| beta at those three codes | secant search and fine sweep at each N's band and VCTRL, rl_pulsegen's pulse replayed |
| Detector gain | pfd, cp, lpf and vctrl_mon fed through cml2cmos, fb 50 ps early, on time and 50 ps late, two cycles each, 4 ps largest step |
| R1, C1 and C2 | lpf at its operating point (0.1 V across R1 about 1.25 V, C1 and C2 from their current at 1 MHz) |

The jitter transfer at each N is that of the linear loop with the measured beta, detector gain, ring gain and filter, sampled at the reference edges.

The detector deck is built by `model.detector.deck(offsets)` with the same circuit as the pfd and cp block deck. The gain is the slope of the charge through -50, 0 and +50 ps. The full fit's seven-offset table keeps the earlier 8 ps step, which reads the slope about 5 % high (20.52 against 19.43 fC/ns at slow).

## Placing the pulses

A beta is measured in three or four transients of the ring deck at 3 ps time steps:

1. A free run of the same deck, with rl_p and rl_n at the recorded pulse's idle levels, gives the ring's rising ph0 crossings and its period.
2. A search run puts two pulses 8 ps either side of 20 ps after the crossing, where the stable point lay between 7 and 33 ps in every earlier fit. The secant through them, or the pair that brackets a rising zero, gives the centre.
3. A fine run puts five pulses at -7, -3.5, 0, +3.5 and +7 ps about that centre. It must find two samples on each side of its own zero, or it is centred again from every sample so far, at most three times. beta is the mean of the slopes on either side of the zero.

Pulses lie eight ring periods apart. Slot k is crossing 8 + 8k after the settling time, counted in the free run's measured crossings and then in whole measured periods, and moved by the shift that the pulses before it are expected to cause. A pulse's position is taken against the crossings that the edges before it predict, because the crossing next to a pulse is already moved by it, and is unwrapped about the offset it was aimed at. A position within a sixteenth of a period of the wrap is refused. A whole-period curve (in the full fit only) keeps its pulses a sixteenth of a period clear of the crossing.

These fix the three stops of the earlier bench. Slots are no longer counted in nominal periods (slow), a sweep is centred on its own null rather than one interpolated from a whole-period curve (fast), and no pulse of a whole-period curve sits next to the crossing (typical).

The secant centring also fixes the estimator. beta is the mean of two slopes of a curve that bends at its null, so it depends on where the pulses land about the null. Every sweep now puts its pulses at the same distances from its own null. Two tt runs with three search pulses (runs/model/dev_tt) and with two (runs/model/full_tt) gave the same three betas within 1.7 % (0.1684 against 0.1655 at N = 24, code 7).

## Stored fits

Every fit records the SHA-256 of the subcircuits of the 17 cells in the netlists that it was simulated on, with comment and blank lines dropped, because xschem writes the schematic's absolute path into its comments. `model.parameters.load_fitted(corner)` refuses a fit whose netlists differ from build/, and so does the trim command. The model bench takes trim.json's coefficients as the register's reset values whatever netlists they were fitted to, and says so in its log, so that a planted fault is judged on its figures.

The committed fits (model/fitted/tt.json, slow.json and fast.json) are made by the full bench, which adds what the trim fit, the logic bench and the loop bench read:

    python3 -m model jtf --full --corner C --fitted model/fitted/C.json

It adds tuning tables at -40, 27 and 125 C, beta at codes 5, 10 and 15 at N = 28, the seven-offset detector table with pe_big, and a whole-period curve at the trimmed code at N = 28. beta_by_code is linear between the measured codes at N = 28 with zero at code 0, and each other N's beta is a ratio against it at the same code. The trim's reset values are then fitted over the three fits with `python3 -m model.trim`, which writes model/fitted/trim.json.

## Results

Schematic netlists, `signoff sim signoff/apprel.toml model --corner C --out runs/model/C` (bench command `python3 -m model jtf --workers 2`), with the trim's reset values rs = 6.375 + 0.1875 x band, rounded (a = 6.375, b = 0.1875, c = 0). These were fitted with `python3 -m model.trim` over the full fits of the three corners (runs/model/full_C), which had been made with the previous reset values (rs = 6.5 - 0.0625 (N - 28)).

| Figure | tt | slow | fast |
|---|---|---|---|
| Bands at N = 24, 28, 32 | 18, 13, 9 | 10, 5, 1 | 25, 20, 16 |
| Trimmed codes | 10, 9, 8 | 8, 7, 7 | 11, 10, 9 |
| beta at those codes | 0.2245, 0.2381, 0.2409 | 0.2406, 0.2032, 0.2103 | 0.1810, 0.1980, 0.2380 |
| Stable point (ps after ph0's crossing) | 26.1, 22.4, 19.3 | 35.3, 29.6, 25.6 | 15.9, 14.5, 12.2 |
| Fine sweeps needed | 1, 1, 1 | 2, 1, 1 | 1, 1, 1 |
| Detector gain (fC/ns), charge at zero (fC) | 22.15, -0.02 | 19.43, +0.48 | 24.01, -0.44 |
| R1 (kOhm), C1 (pF), C2 (pF) | 12.00, 59.99, 1.514 | 13.46, 66.01, 1.664 | 10.70, 53.99, 1.364 |
| Bandwidth at N = 24, 28, 32 (MHz) | 5.263, 5.496, 5.499 | 5.491, 4.579, 4.632 | 4.496, 4.794, 5.555 |
| jtf_bw_mhz (worst) | 5.499 | 5.491 | 4.496 |
| jtf_peak_db | 0.061 | 0.053 | 0.111 |

With the previous reset values the same bench gave 4.13 MHz at tt (runs/model/dev_tt), and the full fits gave 4.11, 4.25 and 3.91 MHz at tt, slow and fast, so fast failed the row. beta falls with the band at every corner, and the positive band coefficient follows it.

A second tt run of the final bench (runs/model/tt_first, with the 8 ps two-offset detector) measured the same three betas to the fourth digit.

## Planted fault

The strength fault swaps the strength units MUI2 and MUI3 of ring_vco (m = 4 and 8), so codes 10, 9 and 8 carry 6, 5 and 4 units instead of 10, 9 and 8. On a copy of the tree with the patch applied and netlisted with `make netlists` (runs/model/fault_tree), `signoff sim signoff/apprel.toml model --corner tt --out ../fault_tt` measured beta = 0.1424, 0.1464 and 0.1378 at N = 24, 28 and 32 and printed jtf_bw_mhz = 3.500 (3.687, 3.716 and 3.500 MHz), so jtf_bandwidth fails. The log says that trim.json was fitted to other netlists, and the reset values are judged as they are. The fault was not run at slow and fast, where the trimmed codes (8, 7, 7 and 11, 10, 9) lose or gain units the same way.

## Cost

Wall time of each step, in seconds, in the runs above (two workers, so a step's CPU is shared with the job beside it). The whole bench's CPU is exact.

| Step | tt | slow | fast |
|---|---|---|---|
| Realignment pulse (rl_pulsegen to 12.5 ns) | 36 | 53 | 39 |
| Tuning table, 22 points at the corner's temperature | 73 | 119 | 99 |
| Detector, three offsets at 4 ps | 109 | 157 | 112 |
| lpf operating point | 0.3 | 0.3 | 0.3 |
| Free ring, three N | 22 | 23 | 41 |
| beta, three N (search and fine runs) | 166 | 203 | 213 |
| Whole bench, wall | 207 | 263 | 264 |
| Whole bench, CPU | 371 | 458 | 465 |

The earlier bench took 1104, 1339 and 1795 s of CPU. The bench stays above 300 s a corner. The detector's 4 ps step costs about 50 s a corner against 8 ps, which stops at slow. The full fit takes 775 s of CPU at tt with two workers and 783 and 957 s at slow and fast with one.

## What failed

- The first detector deck took fb straight from 50 ps early to 50 ps late at the 8 ps step of the earlier seven-offset deck. At slow it stopped with a time step too small at 80 ns, the first late edge (runs/model/slow_failed), and so did the deck with an on-time offset between them (runs/model/slow_failed2) and a four-offset deck from -100 ps (runs/model/dettry/b, at its first on-time edge). The seven-offset deck had passed at slow, at a different stop time. The same three-offset deck at the block deck's own 4 ps step ran (runs/model/dettry/a, 19.43 fC/ns), so the bench now takes 4 ps at every corner.
- In that first failing run the detector stopped after 60 s, but the bench reported it only when the tuning table had finished, because the table ran in the main thread. Every job now stops the bench as it fails: its queued jobs are cancelled, running ngspice jobs are killed and no new one starts. The second failing run stopped 60 s after its start.
- The committed fits first carried a hash of build/ that signoff's copy of the same netlists did not give, because signoff joins continuation lines, writes parameter names in lower case and names the subcircuit after .ends. The hash now reads the subcircuits in lower case with continuation lines joined and .ends alone.

| Run | Detector deck | Result |
|---|---|---|
| runs/model/slow_failed (signoff sim, slow) | -50, +50 ps, 8 ps step | time step too small at 80 ns |
| runs/model/slow_failed2 (signoff sim, slow) | -50, 0, +50 ps, 8 ps step | time step too small at 80 ns |
| runs/model/dettry/b (python3, slow) | -100, -50, 0, +50 ps, 8 ps step | time step too small at 110 ns |
| runs/model/dettry/a (python3, slow) | -50, 0, +50 ps, 4 ps step | -0.46, +0.48, +1.48 fC, 19.43 fC/ns |
| runs/model/full_slow (python3, full fit) | -150 to +150 ps, 8 ps step | 20.52 fC/ns |

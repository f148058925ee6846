# Skew bench

The skew is the error that the detector reads when realignment alone holds the ring, with the pump off and VCTRL at the value for N x 100 MHz. It is the time from the rising edge of ref_pfd to the rising edge of fb_pfd (positive: feedback late). The bench is `python3 -m bench.skew`, and signoff runs it at every corner and for each mismatch sample at typical (rows realign_skew and realign_skew_corners).

## Circuit

The deck keeps the blocks of pll_top that set the two edges, with the wire loads of pll_top on every net:

- ref_buf, rl_pulsegen, the replica ring_buf, the cleared cml_dff and cml2cmos to ref_pfd
- vco_vi and ring_vco, with ring_buf on ph0 (retimer clock), ph1 (prescaler) and ph3 (output)
- the retimer cml_dff on ph0's ring_buf and cml2cmos to fb_pfd
- the PFD as the load of both detector inputs, and level_up for the band and strength bits

VCTRL comes from an ideal source and every bias line from an ideal 50 uA source, as on the block testbenches. rl_pulsegen takes isig, icc and the band bits from the ring's own nets. The prescaler, counter and first divider flop are left out. The counter's terminal count is replaced by a CMOS pulse through cmos2cml into the retimer's D. It rises three quarters of a ring period before the crossing that the retimer samples, so one retimed edge a reference cycle reaches fb_pfd, and after cmos2cml's delay D reaches the flop about half a period ahead. The prescaler clock buffer and the output buffer each drive 20 fF, as on the ring testbench.

The stand-in for the divider is equal to it within 0.6 ps. The retimer path, from the sampled rising crossing of ph0 to fb_pfd, takes 247.2 ps on this bench (N = 28, code 8). The closed transistor loop gives 246.7 to 247.0 ps over its last cycles, read from the saved waveforms of the loop bench runs at typical (runs/loop/tt_p100 and tt_m60b).

## Method

We compose the skew from short open runs rather than wait for a closed run to settle. A closed run at code 2 (beta 0.06) needs about 50 reference cycles, and its result moves with the ring's frequency error (a 0.5 ps error a cycle shifts the stable point by 0.5 ps / beta).

1. For each N the band is chosen on the ring testbench. The bands are bisected on their frequency at 1.25 V, and of the two that bracket N x 100 MHz we take the nearer on a relative gain of 0.21 per volt, which also gives VCTRL to start, corrected by the offset between the deck and that estimate. The first N takes the offset that this bench found at the corner before (+0.1 % at typical, -1.6 % at slow, +3.6 % at fast), the second N the first one's.
2. The deck settles from a supply ramp, then the ring is started and runs for 4.5 ns. If the ring is more than 0.5 % from N x 100 MHz over the last 2.5 ns, VCTRL takes a secant step and both runs are repeated, up to four warm runs in all. The node voltages at the end of the last warm run start every later run at that N.
3. The second code uses the first code's warm state, with the nodes that the code moves taken from a settling run at the second code on the same ramp. Only the code's sources, level_up and ring_vco are taken, because the replica flop and the detector can settle either way in a settling run (at fast the replica flop came out set at code 15 and cleared at code 5), and only where the warm run has not moved the node (the band switch drains). Between codes 5 and 15 that is 14 nodes, mostly level_up's outputs and the realignment DAC. The bench fails if a ring phase, isig, icc or VCTRL moves.
4. A free run gives ph0's rising crossings with no reference edge.
5. Each pulsed run places one reference edge so that the realignment pulse centre lands at a position after a chosen ph0 crossing. It gives the shift of the ring's third to fifth edges after that crossing against the free run, and the skew at the detector inputs from that same pulse.
6. A secant search moves the position until two positions bracket the zero of the shift, and the stable point and the skew are interpolated between that pair. The first position and beta come from the cases already measured at the corner (the stable point scaled with the ring period between N, 0.3 ps more a code), or for the first case from the corner's start values at N = 24 and code 5, which hold this bench's own earlier results and the latency from the reference edge to the pulse centre. Each step aims 1 ps past the predicted zero, so two runs usually bracket it. One more run is taken while the bracket is wider than 4 ps and neither end lies within 0.15 ps of shift of the zero, because the curve bends at the stable point. A pulse that lands more than 5 ps from where it was asked is placed again with the latency it has just shown. Stale start values therefore cost runs but do not move the figures.
7. At every corner, two more pulses land a quarter period before and after the stable point (starts half a ring period apart). Each must move the ring's third edge towards the stable point, or the bench fails.

At a corner the bench runs N = 24 and 32 at the two ends of the codes that the strength trim uses. It finds the bands of both N first, and takes the codes from the trim law's register reset values (model/fitted/trim.json) over N = 24 to 32 and every band between the two it found. The law is linear in band and N, so those bands bound it. With a = 6.375, b = 0.1875 and c = 0 the trim gives codes 8 to 10 at typical (bands 9 to 18), 7 to 8 at slow (bands 1 to 10) and 9 to 11 at fast (bands 15 to 25). A law refitted to other coefficients moves the codes with it, and the log names the law and the codes. The full sweep over every N at typical is recorded in "Realignment skew over every N and trimmed code".

The stable point of a closed loop is where each pulse leaves the ring where it was, so the skew read with the pulse at that position is the closed loop's own. The ring's frequency error does not enter, because the shift is measured against the same ring running free.

A mismatch sample measures the worst case of the full sweep at typical (N = 24, code 10, band 18), with no quarter-period starts. It starts from that case's VCTRL on this deck and its stable point without mismatch (1.2714 V, 28.09 ps) and finds its own VCTRL in one to four warm runs, so its ring runs at N x 100 MHz with its own mismatch and it takes nothing from a deck that draws mismatch in another order. No frequency gate ends a sample. It fails only when four warm runs leave the ring more than 0.5 % off, and the 30 samples below needed one to three. Every run of a sample uses the same devices in the same order, so that it draws the same values in each run (signoff's header sets the seed, and the kit draws mismatch as each device is read). Besides the skew, a sample prints the stable point, ctr's lead on the pulse centre, both paths and the delay of each stage in them (ring_buf, cml_dff, cml2cmos), so that the spread can be traced.

## Solver and time step

With the default solver the operating point under `.ic` took 23 s of a 45 s free run at typical, in dynamic gmin stepping. The measured and warm runs use `.option noopiter klu gminsteps=20`, which reaches the same point in 4 s by spice3 gmin stepping, and a free run then costs 26 s. The ph0 crossings of the two agree within 1 fs. A run that fails this way is repeated once with the default solver (runs/pulse/prof/op), and the bench logs the failure (see the note on repeated runs of the skew bench).

The measured runs take at most 3 ps a step, against 2 ps before. At typical (N = 24, code 15, two pulses 3 ps apart around the stable point) this moved the shift by 0.03 ps and the detector reading by 0.03 ps, and the interpolated skew by 0.05 ps (runs/pulse/prof/st2 and st3). The warm run takes 6 ps a step, about 70 a ring period at 2.4 GHz, because only its frequency and its end state are used.

We tried 6 ps a step in the measured runs too, which is 52 steps a ring period at 3.2 GHz. It cut a corner's CPU by about a fifth and moved the figures by up to 0.29 ps, within the 0.5 ps allowed, but that is most of the bench's own uncertainty, and the bench already runs in about a third of its 12 minutes a corner. The measured runs therefore keep 3 ps.

| Corner, N, code | 3 ps (ps) | 6 ps (ps) | Difference (ps) |
|---|---|---|---|
| tt, 24, 8 | -2.73 | -2.85 | -0.12 |
| tt, 24, 10 | -3.00 | -3.12 | -0.12 |
| tt, 32, 8 | +0.33 | +0.36 | +0.03 |
| tt, 32, 10 | -0.20 | -0.15 | +0.05 |
| slow, 24, 7 | -3.68 | -3.97 | -0.29 |
| slow, 24, 8 | -4.35 | -4.60 | -0.25 |
| slow, 32, 7 | +4.05 | +4.09 | +0.04 |
| slow, 32, 8 | +3.16 | +3.19 | +0.03 |
| CPU, tt and slow (s) | 246 and 241 | 195 and 193 | |

The 3 ps figures at typical come from the full sweep (runs/skew/sweep2_tt) and at slow from `signoff sim signoff/apprel.toml skew --corner slow --samples 0 -j 1 --out runs/skew/slow`. The 6 ps figures come from `python3 -m bench.skew --corner CORNER --ratios 24,32 --codes trim --step 6` (runs/skew/step6_tt and step6_slow). The CPU at 3 ps is that of the corner runs runs/skew/tt (codes 6 and 7) and runs/skew/slow. All are schematic.

## Closed check

A closed run at typical (N = 28, code 8, 8 reference cycles) starts with the pulse on the composed stable point and the reference period set to 28 ring periods of the free run. After the bench's 4.5 ns warm run the ring's period still grows by about 450 ppm a reference cycle, too much to remove through beta, so the closed check takes a 10 ns warm run (`python3 -m bench.skew --corner tt --ratios 28 --codes 8 --closed 8 --warm 10 --dir runs/pulse/closed10_tt`). The detector then read -2.03, -1.40, -1.66, -2.12, -2.57, -2.97, -3.31, -3.59 and -3.83 ps, with the ring 0.37 ps a cycle fast at the end. Removing that frequency error through beta (0.201) gives -1.77 ps. The composed skew is -2.02 ps from the same 10 ns warm state and -1.33 ps from the bench's own (runs/pulse/closed_tt), so the closed run lies between the two. The closed run took 257 s of CPU.

## Hazards in the settling run

The supply ramp charges the drains of the band switches that are off to about 2.1 V through their coupling capacitors, and nothing discharges them within a run. The ring then sees less load and runs 1.6 % fast (2.826 GHz instead of 2.778 GHz at VCTRL 1.2409 V, band 13). The bench returns those drains to ground before the ring is started, which agrees with the operating point of the ring testbench and with the leakage on silicon.

The feedback cml2cmos (x_c2c_fb, device xqgn) stops some settling runs with a time step too small: at slow and fast, and in one of three mismatch samples at typical. The settling run therefore uses a truncation tolerance of 1 (trtol) and, after a failure, repeats with a 20 ns and then a 40 ns supply ramp. Each of the failing runs we kept passes with trtol alone. The settled state does not depend on the ramp. Every repeat is now printed, and signoff gives a run that prints one no value (see the note on repeated runs of the skew bench). With the codes of the present trim law both slow and fast repeat a settling run, so realign_skew_corners has no value at those corners until the stops in xqgn are removed.

With D half a ring period ahead at the CMOS source, cmos2cml's delay brought D close to the retimer's setup time at slow and N = 32. The retimer path then read 340.4 ps against 330.7 ps with D three quarters of a period ahead, and the skew 16.8 ps against 7.0 ps (both with the replica stages' first sizing). The bench now places D three quarters of a period ahead.

## Results at the trimmed codes

The figures come from the schematic, from `signoff sim signoff/apprel.toml skew --corner CORNER --samples 0 -j 1 --out runs/skew/CORNER` for slow and fast and from the nominal run of `signoff sim signoff/apprel.toml skew --corner tt --samples 30 -j 2 --out runs/skew/tt30` for typical, with the trim law a = 6.375, b = 0.1875, c = 0. The quarter-period starts moved the ring towards the stable point in every case.

| Corner | N | Band, VCTRL on the deck | Code | Stable point (ps) | ctr lead (ps) | beta | Replica, retimer path (ps) | Skew (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 24 | 18, 1.2714 V | 8 | 27.86 | 29.99 | 0.175 | 254.02, 249.21 | -2.73 |
| tt | 24 | | 10 | 28.10 | 30.05 | 0.212 | 254.02, 249.01 | -3.01 |
| tt | 32 | 9, 1.2638 V | 8 | 21.20 | 25.28 | 0.218 | 254.01, 250.18 | +0.32 |
| tt | 32 | | 10 | 21.61 | 25.35 | 0.270 | 254.01, 249.96 | -0.21 |
| slow | 24 | 10, 1.3123 V | 7 | 34.61 | 36.09 | 0.222 | 335.25, 330.15 | -3.68 |
| slow | 24 | | 8 | 35.20 | 36.15 | 0.246 | 335.25, 330.03 | -4.35 |
| slow | 32 | 1, 1.3206 V | 7 | 25.47 | 30.53 | 0.228 | 335.24, 334.13 | +4.05 |
| slow | 32 | | 8 | 26.23 | 30.60 | 0.250 | 335.24, 334.15 | +3.16 |
| fast | 24 | 25, 1.0458 V | 9 | 20.47 | 26.59 | 0.122 | 203.22, 199.74 | +2.62 |
| fast | 24 | | 11 | 20.78 | 26.62 | 0.149 | 203.22, 199.61 | +2.29 |
| fast | 32 | 15, 1.0362 V | 9 | 15.09 | 22.09 | 0.156 | 203.19, 199.72 | +3.55 |
| fast | 32 | | 11 | 15.58 | 22.12 | 0.210 | 203.19, 199.57 | +3.02 |

The worst case is -3.01 ps at typical (N = 24, code 10), -4.35 ps at slow (N = 24, code 8) and +3.55 ps at fast (N = 32, code 9), all within the row's 10 ps. signoff took the typical figure and gave slow and fast no value, because each repeated a settling run (slow at N = 24, code 8 and N = 32, code 7 on the 5 ns ramp, fast at N = 24, code 11 on the 5 and 20 ns ramps). The worst cases of the trimmed codes lie 1.9 to 3.3 ps inside those of codes 5 and 15 below at slow and fast. Between the trimmed codes the skew moves by 0.3 to 0.9 ps, and with N by up to 7.7 ps at slow.

With the earlier law (a = 6.5, b = 0, c = -0.0625) the trim gives codes 6 and 7 at every corner. The typical corner then read -1.53 and -2.07 ps at N = 24 and +1.69 and +1.07 ps at N = 32, in 246 s of CPU and 263 s of wall time (`signoff sim signoff/apprel.toml skew --corner tt --samples 2 -j 1 --out runs/skew/tt`).

## Results at codes 5 and 15

All figures come from the schematic with rl_pulsegen's replica stages (see the note on ctr against the realignment null), from `signoff sim signoff/apprel.toml skew --corner CORNER --samples 0 -j 1 --out runs/pulse/CORNER` for slow and fast, and from the nominal run of `signoff sim signoff/apprel.toml skew --corner tt --samples 3 -j 1 --out runs/pulse/samples` for typical. Positions are the pulse centre after ph0's rising crossing at the stable point. The quarter-period starts moved the ring towards the stable point in every case. The last column is the earlier bench in the last CI run (clean clone, schematic, same netlists).

| Corner | N | Band, VCTRL on the deck | Code | Stable point (ps) | ctr lead (ps) | beta | Skew (ps) | Earlier bench (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 24 | 18, 1.2714 V | 5 | 25.65 | 29.88 | 0.109 | -0.47 | -1.00 |
| tt | 24 | | 15 | 27.86 | 30.20 | 0.284 | -2.93 | -3.58 |
| tt | 32 | 9, 1.2638 V | 5 | 18.84 | 25.18 | 0.144 | +2.81 | +2.15 |
| tt | 32 | | 15 | 21.75 | 25.50 | 0.353 | -0.64 | -1.39 |
| slow | 24 | 10, 1.3123 V | 5 | 32.85 | 35.95 | 0.174 | -1.81 | -2.52 |
| slow | 24 | | 15 | 34.90 | 36.54 | 0.384 | -4.74 | -5.51 |
| slow | 32 | 1, 1.3206 V | 5 | 23.43 | 30.40 | 0.196 | +6.25 | +5.43 |
| slow | 32 | | 15 | 26.88 | 30.99 | 0.389 | +1.70 | +0.78 |
| fast | 24 | 25, 1.0458 V | 5 | 17.76 | 26.51 | 0.072 | +5.42 | +5.44 |
| fast | 24 | | 15 | 20.95 | 26.68 | 0.177 | +2.16 | +1.87 |
| fast | 32 | 15, 1.0361 V | 5 | 11.83 | 22.01 | 0.105 | +6.88 | +6.40 |
| fast | 32 | | 15 | 16.09 | 22.19 | 0.255 | +2.40 | +1.94 |

The worst case is -2.93 ps at typical (N = 24, code 15), +6.25 ps at slow (N = 32, code 5) and +6.88 ps at fast (N = 32, code 5). At slow the worst case moved from N = 24, code 15 (-5.51 ps) to N = 32, code 5, because every figure moved up by about 0.8 ps.

### Where the figures moved

Against the earlier bench the skew reads 0.5 to 0.9 ps higher at typical and slow and up to 0.5 ps higher at fast. The stable points agree within 0.2 ps, except 0.5 ps at fast, N = 24, code 5, where beta is only 0.07, and the retimer paths agree within 0.3 ps. The change is in the replica path, from ctr to ref_pfd, which now takes 254.0 ps at typical, 335.2 ps at slow and 203.2 ps at fast, against 254.9, 336.2 and 203.9 ps. The reference path now rises about 4.8 ns after the clear of the warm run instead of about 10 ns. Its state at the restart differs from the earlier one in the thermal nodes of its HBTs (up to 1 K in the replica ring_buf and cml_dff) and in the cleared flop's latch nodes (24 mV), and in nothing else on that path by more than 5 mV. The nominal case of the samples (N = 28, code 8, typical) read -2.02 ps with a 10 ns warm run and -1.33 ps with the bench's own, and ctr to ref_pfd 254.96 ps against 254.02 ps. In the loop the reference falls 5 ns before it rises, so neither history is that of the loop, and the closed check lands between them. We take about 0.5 ps as the bench's own uncertainty from this. The 3 ps time step adds 0.05 ps and the shorter search under 0.1 ps (N = 32, code 5 at typical read +2.84 ps from a 1.5 ps bracket in a four-run search, runs/pulse/t2_tt, and +2.81 ps from three runs).

The bench sweeps codes 5 and 15. The stable point moves by about 2 ps between codes 5 and 8 and by under 1 ps between 8 and 15, but by about 13 ps between 2 and 8 (with the earlier circuit at typical), which would put code 2 near +11 ps at N = 24. The strength trim must therefore keep to codes 5 to 15.

The replica path takes the same time at every N and code. The retimer path takes 1 to 7 ps less. Most of that difference is in the flops (36.4 ps for the cleared replica flop clocked by ctr against 31.8 ps for the retimer at typical, N = 28, code 8), and the buffers and converters agree within 0.5 ps.

At the fast corner the ring on this deck runs 3.6 % faster than the estimate from the ring testbench, and at slow 1.6 % slower. The bench starts each corner's first N from that offset and the second N from the first one's, so most cases need one warm run.

## Mismatch samples at the worst case

30 samples at typical (N = 24, code 10, band 18), from `signoff sim signoff/apprel.toml skew --corner tt --samples 30 -j 2 --out runs/skew/tt30`, schematic. Every sample gave a figure and none repeated a run. Each ring ended within 0.5 % of 2.4 GHz (-0.30 to +0.49 %) after one to three warm runs, at VCTRL from 1.102 to 1.518 V. Stage differences are retimer minus replica.

| Part of the skew | Mean (ps) | Sigma (ps) |
|---|---|---|
| Skew | -4.46 | 9.44 |
| Converters | -2.08 | 8.40 |
| Flops | -4.76 | 1.57 |
| Buffers | +0.67 | 2.01 |
| Stable point | 28.50 | 2.52 |
| ctr lead on the pulse centre | 30.23 | 2.55 |

The samples range from -28.84 ps (seed 6) to +19.83 ps (seed 17), and signoff reads mean and 3 sigma as -32.77 to +23.86 ps, so realign_skew is missed. The converters carry most of the spread, as they do in the Monte Carlo of the two detector paths alone (9.38 ps over 199 seeds, recorded in "Mismatch of the two detector paths"). The mean lies 1.5 ps below the nominal -3.01 ps, within its standard error of 1.7 ps.

## Mismatch samples at N = 28, code 8

Three samples at typical (N = 28, code 8, band 13), from `signoff sim signoff/apprel.toml skew --corner tt --samples 3 -j 1 --out runs/pulse/samples`. Paths run from ctr and from the sampled crossing to the detector inputs, and each stage difference is retimer minus replica. The nominal row is the same case without mismatch from `python3 -m bench.skew --corner tt --ratios 28 --codes 8 --closed 8 --dir runs/pulse/closed_tt` (its composed part), and the earlier bench gave -10.27, -16.62 and -2.70 ps for the same seeds in CI.

| Seed | VCTRL (V) | Stable point (ps) | ctr lead (ps) | Buffers (ps) | Flops (ps) | Converters (ps) | Skew (ps) |
|---|---|---|---|---|---|---|---|
| none | 1.2703 | 23.92 | 27.29 | +0.17 | -4.60 | -0.32 | -1.33 |
| 1 | 1.3706 | 25.87 | 26.65 | -0.91 | -5.18 | -4.15 | -9.51 |
| 2 | 1.1984 | 27.02 | 26.25 | +0.70 | -4.31 | -11.53 | -15.90 |
| 3 | 1.2766 | 22.15 | 26.98 | +1.37 | -5.42 | -2.93 | -2.10 |

The three samples give a mean of -9.2 ps and a sigma of 6.9 ps, and signoff reads mean plus and minus 3 sigma, -29.9 to +11.5 ps. All three lie below the nominal figure, mostly through the converters. Three samples bound the sigma only loosely, but the 30 samples that ran in CI gave 9.5 ps.

The two cml2cmos copies set most of the spread, then the stable point (2.5 ps, from the ring and the pulse's own devices), the two ring_buf copies (1.2 ps), the flops (0.6 ps) and ctr (0.4 ps). The converters take about 205 ps at typical, and a small offset in their input pair or latch moves an edge that slow by several ps. To bring 3 sigma within 10 ps, the spread must fall to about 3.3 ps: the converters' share to about 1.5 ps (a third, so roughly nine times the area of the devices that set their switching point, or a faster converter), with the stable point near 2 ps. A comparison of the two edges before the conversion, on VCC, would remove the converters from the spread altogether.

## Cost

CPU time of one job on a loaded machine (about seven other ngspice jobs on eight cores), from the runs above.

| Run | CPU (s) | Earlier bench in CI (s) |
|---|---|---|
| typical, codes 8 and 10 (runs/skew/tt30) | 222 | |
| slow, codes 7 and 8 (runs/skew/slow) | 241 | |
| fast, codes 9 and 11 (runs/skew/fast) | 305 | |
| mismatch sample, N = 24, code 10 (runs/skew/tt30) | 38 to 67, mean 50 | |
| typical, four cases | 386 | 1538 |
| slow, four cases | 351 | 1981 |
| fast, four cases | 414 | 1444 |
| mismatch sample | 62 to 88 | 130 to 330 |

The first five rows ran on a loaded machine (eight cores shared with other jobs), and the wall time was within 3 % of the CPU time in each. Fast took longer through its repeated settling runs and a second warm run at N = 32. The budget of the architecture is 12 minutes a corner and 2 a sample. The older rows follow.

A corner spends 20 to 30 s a ratio on the band (five to six ring testbench runs), 15 to 20 s on each warm run with its settling run, and 50 to 95 s on each case (the second code's settling run, the free run, two or three pulsed runs and the two starts). A sample takes one or two warm runs, the free run and two pulsed runs. Before this bench, the band and VCTRL search on the ring testbench alone cost 270 to 660 s a corner, and the operating point under `.ic` half of every pulsed run.

# Skew bench

The skew is the error that the detector reads when realignment alone holds the ring, with the pump off and VCTRL at the value for N x 100 MHz. It is the time from the rising edge of ref_pfd to the rising edge of fb_pfd (positive: feedback late). The bench is `python3 -m bench.skew`, and signoff runs it at every corner and for each mismatch sample at typical (rows realign_skew and realign_skew_corners).

## Circuit

The deck keeps the blocks of pll_top that set the two edges, with the wire loads of pll_top on every net:

- ref_buf, rl_pulsegen, the replica ring_buf, the cleared cml_dff and cml2cmos to ref_pfd
- vco_vi and ring_vco, with ring_buf on ph0 (retimer clock), ph1 (prescaler) and ph3 (output)
- the retimer cml_dff on ph0's ring_buf and cml2cmos to fb_pfd
- the PFD as the load of both detector inputs, and level_up for the band and strength bits

VCTRL comes from an ideal source and every bias line from an ideal 50 uA source, as on the block testbenches. The prescaler, counter and first divider flop are left out. The counter's terminal count is replaced by a CMOS pulse through cmos2cml into the retimer's D. It rises half a ring period before the crossing that the retimer samples, so one retimed edge a reference cycle reaches fb_pfd. The prescaler clock buffer and the output buffer each drive 20 fF, as on the ring testbench.

The stand-in for the divider is equal to it within 0.6 ps. The retimer path, from the sampled rising crossing of ph0 to fb_pfd, takes 247.2 ps on this bench (N = 28, code 8). The closed transistor loop gives 246.7 to 247.0 ps over its last cycles, read from the saved waveforms of the loop bench runs at typical (runs/loop/tt_p100 and tt_m60b).

## Method

We compose the skew from short open runs rather than wait for a closed run to settle. A closed run at code 2 (beta 0.06) needs about 50 reference cycles, and its result moves with the ring's frequency error (a 0.5 ps error a cycle shifts the stable point by 0.5 ps / beta).

1. The deck settles from a supply ramp, then the ring is started and runs for 10 ns. The node voltages at the end are the start of every later run of the case.
2. A free run gives ph0's rising crossings with no reference edge.
3. Each pulsed run places one reference edge so that the realignment pulse centre lands at a position after a chosen ph0 crossing. It gives the shift of the ring's edges three to five periods later against the free run, and the skew at the detector inputs from that same pulse.
4. A secant search moves the position until two positions bracket the zero of the shift and one of them lies within 0.15 ps of it. The stable point is interpolated between that pair, and so is the skew.
5. At every corner, two more pulses land a quarter period before and after the stable point (starts half a ring period apart). Each must move the ring towards the stable point, or the bench fails.

The stable point of a closed loop is where each pulse leaves the ring where it was, so the skew read with the pulse at that position is the closed loop's own. The ring's frequency error does not enter, because the shift is measured against the same ring running free. A mismatch sample therefore needs no preset of its own. It measures its null and its detector reading in the same runs and takes their difference. Its VCTRL comes from the ring testbench under the same seed, but that deck draws the mismatch in another order, so the sample's ring on this deck runs a few percent from N x 100 MHz (-2.4 % and +0.8 % in the first two samples). The stable point moves by about 0.2 ps for each percent of frequency (6 ps from N = 24 to 32 at code 8).

Every run of a case uses the same devices in the same order, so that a mismatch sample draws the same values in each run (signoff's header sets the seed, and the kit draws mismatch as each device is read).

## Closed check

A closed run at typical (N = 28, code 8, 8 reference cycles) started with the pulse on the composed stable point, the reference period set to 28 ring periods of the free run. The detector read -23.36, -22.94, -23.38, -23.97, -24.53, -25.02, -25.43, -25.78 and -26.08 ps. The ring ran 0.48 ps a cycle slow in the first cycle and 0.55 ps a cycle fast at the end, against the reference. Its frequency keeps moving by about 40 ppm over the run. We take this to be vco_vi's mirror gate (about 4 pF on 25 uA), which settles over hundreds of ns, but that has not been checked. Removing that frequency error through beta (0.234) gives -23.42 ps, against -23.36 ps composed. The run took 378 s of CPU.

## Hazards in the settling run

The supply ramp charges the drains of the band switches that are off to about 2.1 V through their coupling capacitors, and nothing discharges them within a run. The ring then sees less load and runs 1.6 % fast (2.826 GHz instead of 2.778 GHz at VCTRL 1.2409 V, band 13). The bench returns those drains to ground before the ring is started, which agrees with the operating point of the ring testbench and with the leakage on silicon.

## Results

All figures come from the schematic (`python3 -m bench.skew --corner CORNER`, netlists copied from build/ at the start of the runs). Positions are the pulse centre after ph0's rising crossing at the stable point. Paths are ctr to ref_pfd and the sampled crossing to fb_pfd. The quarter-period starts moved the ring towards the stable point in every case.

Typical, N = 24, 28 and 32, codes 2, 8 and 15:

| N | Band, VCTRL | Code | Stable point (ps) | beta | Skew (ps) |
|---|---|---|---|---|---|
| 24 | 18, 1.27257 V | 2 | 13.53 | 0.063 | -13.71 |
| 24 | | 8 | 27.44 | 0.169 | -27.65 |
| 24 | | 15 | 27.67 | 0.283 | -28.07 |
| 28 | 13, 1.27657 V | 2 | 10.84 | 0.071 | -10.27 |
| 28 | | 8 | 23.83 | 0.217 | -23.35 |
| 28 | | 15 | 24.29 | 0.341 | -24.12 |
| 32 | 9, 1.27354 V | 2 | 8.86 | 0.073 | -6.52 |
| 32 | | 8 | 21.12 | 0.236 | -18.94 |
| 32 | | 15 | 21.76 | 0.348 | -19.99 |

The worst case at typical is -28.07 ps (N = 24, code 15), and only N = 32 at code 2 lies within the specification's 10 ps.

At typical, ctr crosses 5.3 to 5.8 ps before the pulse centre, while the ring's rising crossing sits 8.9 to 27.7 ps before it. The replica path from ctr to ref_pfd takes 252.6 ps at every N and code, and the retimer path from the crossing to fb_pfd takes 246.4 to 249.4 ps. The skew is therefore the distance between ctr and the stable point, plus 3 to 6 ps of path difference, and ctr would have to come about 20 ps earlier at code 8 to centre it. The note on ctr against the realignment null gives ctr 19.8 ps before the pulse centre on the rl_pulsegen testbench, with 30 fF on each realignment output. In place, loaded by stage 0's realignment pairs and the wiring, the pulse centre comes about 14 ps earlier against ctr, and that difference has not been traced yet.

Slow and fast, code 8 only (the runs were cut to the extremes of N, and at fast to N = 24, for time):

| Corner | N | Band, VCTRL | Ring on this deck | Stable point (ps) | beta | ctr before centre (ps) | Skew (ps) |
|---|---|---|---|---|---|---|---|
| slow | 24 | 10, 1.24227 V | -1.56 % | 35.92 | 0.232 | 9.86 | -30.72 |
| slow | 32 | 1, 1.25328 V | -1.14 % | 26.94 | 0.258 | 9.86 | -10.20 |
| fast | 24 | 25, 1.22319 V | +4.63 % | 18.44 | 0.142 | 3.47 | -19.15 |

Mismatch samples at typical (N = 28, code 8, band 13), run by `signoff sim signoff/apprel.toml skew -j 1 --corner tt --samples 2` with the sweep cut to N = 28 and code 8 for the check:

| Seed | VCTRL (V) | Ring on this deck | Stable point (ps) | ctr before centre (ps) | ctr to ref_pfd (ps) | Crossing to fb_pfd (ps) | Skew (ps) |
|---|---|---|---|---|---|---|---|
| none | 1.27657 | -0.02 % | 23.83 | 5.52 | 252.62 | 247.21 | -23.35 |
| 1 | 1.14190 | -2.40 % | 24.49 | 7.35 | 265.33 | 256.47 | -25.89 |
| 2 | 1.33565 | +0.80 % | 24.17 | 7.92 | 262.23 | 247.39 | -30.94 |

Mismatch moves the two detector paths by about 10 ps against each other, which is larger than its effect on the stable point (under 1 ps). Two samples give no sigma worth quoting.

At slow the replica path takes 332.8 ps. The retimer path takes 327.9 ps at N = 24 and 339.6 ps at N = 32, where the ring period is 316 ps. The 12 ps between the two may come from the stand-in rather than the retimer, because the retimer's D is moved half a ring period ahead of the sampled crossing by the CMOS source, and at slow the cmos2cml delay may bring it close to the flop's setup time. This must be checked before the slow figure at N = 32 is trusted, for example by moving D three quarters of a period ahead.

The ring on this deck runs 1.1 to 1.6 % slow at the slow corner and 3.9 to 4.6 % fast at the fast corner against the VCTRL that the ring testbench finds, and within 0.1 % at typical. The cause has not been found. The composed skew does not depend on it (the stable point moves about 6 ps over the whole range of N), and the bench fails only when the ring is more than 5 % from N x 100 MHz.

## Cost

| Run | CPU (s) | Wall (s) |
|---|---|---|
| Band and VCTRL for N = 24, 28 and 32, typical | 483 | 490 |
| One case with the capture check, typical | 139 to 235 | 140 to 238 |
| Whole sweep, typical, one job | 2208 | 2230 |
| Band and VCTRL for N = 24 and 32, slow | 610 | 617 |
| Whole run, slow, one job | 1110 | 1127 |
| Closed check, 8 cycles | 378 | |
| One case, fast, with VCTRL search | 229 | 231 |
| signoff, one case and two samples, one core | 661 | 676 |

A case costs a settling run (3 s), a warm run (33 s), a free run (20 s) and three to seven pulsed runs of about 20 s each. Under signoff with four jobs the typical sweep should take about 14 minutes of wall time, most of it in the band search, which runs one ring testbench after another. A mismatch sample costs the VCTRL search (about 30 s) and one case without the capture check, about 2.5 minutes of CPU in all.

A supply ramp of 1 ns stops with a time step too small in the feedback cml2cmos at the fast corner, so the ramp takes 5 ns. The typical and slow figures above were taken with the 1 ns ramp, which settles to the same state within the 150 ns run.

# cml2cmos mismatch at the detector inputs

The two converters that feed the detector (x_c2c_ref and x_c2c_fb) set most of the sampled realignment skew. This note records three attempts to resize cml2cmos so that its delay spread under mismatch falls. The best (attempt 3) cuts that spread by about a third and makes the cell faster at every corner, but it is not in the design yet. The row stays unmet with it, because the blocks around the converters give about 4.6 ps of sigma on their own, and its nominal skew at slow (+9.77 ps) leaves only 0.23 ps of margin. The same cell drives the counter clock (x_c2c_clk), so every change had to keep that copy at least as fast at slow.

Attempt 3 against the present cell:

| Device | Present | Attempt 3 |
|---|---|---|
| Mb (bias diode, 50 uA) | 2/0.9 um, m=2 | 2/0.9 um, m=4 |
| Mfp, Mfn (first follower sinks) | 25 uA, m=1 | 25 uA, m=2 |
| Mgp, Mgn (second follower sinks) | 25 uA, m=1 | 100 uA, m=8 |
| Mbv (bias into the 1.2 V mirror) | m=1 | m=2 |
| Pb, Pm | 1/0.5 um | 2/1 um |
| Nb, Nt (tail) | 1/0.5 um, tail m=4 (100 uA) | 4/0.5 um, tail m=8 (200 uA) |
| Na, Nc (input pair) | 2/0.13 um | 4/0.26 um, two fingers |
| Pla, Plc (mirror load) | 2/0.13 um | 4/0.15 um |
| Pi1, Ni1 (first inverter) | 1 and 0.5/0.13 um | 2 and 1/0.13 um |

## What failed

In CI the 30 samples at typical (N = 28, code 8) gave a mean of -2.7 ps and a sigma of 9.5 ps, so -31.1 to +25.7 ps against the limit of -10 to +10 ps.

## Cause

We measured the converters alone on a converter-pair deck, in which one cml_dff, clocked through ring_buf at 3.2 GHz, drives two cml2cmos copies into the two inputs of the pfd, with the pll_top wire loads. That deck feeds its bias from ideal 50 uA sources and ring_buf from a behavioural clock, so it serves only to compare converter sizings, and it is not one of the project's testbenches. The kit's mismatch sections are drawn as signoff draws them, with seeds 1 to N. On the present cell the rising output edges of the two copies differed by a sigma of 8.1 ps over 20 seeds, which is the whole spread of the row if the rest gives about 5 ps.

With mismatch turned off (mm_ok=0) in all but one group of devices, on a scratch copy of that deck with 8 seeds a group, no single group dominates:

| Group with mismatch | Sigma of the rising-edge difference (ps) |
|---|---|
| Input pair Na, Nc | 4.9 |
| Mirror load Pla, Plc | 4.4 |
| Followers Qfp, Qfn, Qgp, Qgn | 3.9 |
| Inverters | 3.1 |
| Follower sinks and Mb | 2.3 |
| Tail mirror chain | 2.2 |

Every group acts through the same slow node. The pair's output (dc) is a high-impedance node that integrates the difference between the mirror current and Nc's current, and it crosses the first inverter's threshold about 100 ps after the input crossing. By then the input has almost settled, so an offset is read against a slope of about 2 mV/ps instead of the 8 mV/ps of the flop's edge. Two properties of the kit's mismatch model also limit what sizing can do:

- The length and width of a MOS device vary by 2 and 4 nm whatever its area, which is 1.5 % of a 0.13 um length.
- Every npn13G2 draws a 10 % area error whatever its Nx, so the followers' offset does not fall with size. Only parallel devices average it.

## Attempts

Sigma is that of the rising-edge difference of the two copies at typical, and the delays are the nominal rising and falling delays, all on the schematic. The sigmas of the present cell and of attempt 3 come from the converter-pair deck with seeds 1 to 20 (8.09 and 5.10 ps), and those of attempts 1 and 2 from a copy of it, which gave the same two figures. The delays come from the same deck without mismatch at tt and slow.

| Attempt | Change | Sigma (ps) | tt rise, fall (ps) | slow rise, fall (ps) |
|---|---|---|---|---|
| before | | 8.1 (20 seeds) | 208.8, 239.6 | 276.6, 313.5 |
| 1 | pair and mirror 4/0.26 um, second follower sinks 100 uA, tail 200 uA | 4.7 (10 seeds) | 223.5, 260.9 | 334.2, 384.4 |
| 2 | sinks and tail chain larger and longer, pair 4/0.15 um, mirror 3/0.15 um, first inverter doubled | 6.4 (20 seeds) | 205.8, 254.6 | 266.9, 318.5 |
| 3 | attempt 2 with the pair at 4/0.26 um, mirror 4/0.15 um, second follower sinks 100 uA and tail 200 uA | 5.1 (20 seeds) | 188.4, 212.7 | 269.4, 289.8 |

1. The larger pair and mirror cut the spread almost in half. The tail sat in triode at 0.25 V, though, and the longer pMOS mirror slowed dc at slow. The counter clock copy would have lost 58 and 71 ps at slow, so we dropped this attempt.
2. Keeping the pair and mirror near minimum length kept the delay, but the 2 nm length error and the small pair left most of the spread.
3. With the pair at twice the minimum length, the mirror near minimum length, 200 uA in the tail and 100 uA in the followers that drive the pair, the cell is faster than the present one at both corners.

Other sizings were dropped because they were slower at typical or at slow (a second, resistively loaded pair ahead of the mirror stage, two and four parallel follower HBTs, 50 uA follower sinks, pair and mirror at 0.2 um length), or spread no less (a 300 uA tail).

## Result

Attempt 3 in the row (`signoff sim signoff/apprel.toml skew --corner tt -j 2`, 30 samples, schematic) gives a mean of -0.29 ps and a sigma of 6.87 ps, so -20.9 to +20.3 ps, against -31.1 to +25.7 ps before. The row is not met. In that run the bench also printed the settling ramps that it repeats, which the present bench repeats silently. Two samples (2 and 14) needed a longer ramp, so signoff gave the row no figure, and these figures come from the 30 samples' own printed values. The nominal worst cases are -2.70 ps at typical, +9.77 ps at slow and +7.11 ps at fast, against -2.93, +6.25 and +6.88 ps before, so the slow corner has 0.23 ps left. From the parts that the bench prints for each sample:

| Part of the skew | Mean (ps) | Sigma (ps) |
|---|---|---|
| Converters, retimer minus replica | +0.90 | 5.08 |
| Stable point | 24.32 | 2.35 |
| ctr lead on the pulse centre | 27.47 | 2.48 |
| Flops, retimer minus replica | -4.93 | 1.57 |
| Buffers, retimer minus replica | +0.59 | 1.76 |

The converters still give 5.1 ps, and the rest gives about 4.6 ps, which alone would put 3 sigma near 14 ps. Meeting the row therefore needs both a converter spread near 1.5 ps and a smaller spread in the stable point, ctr, the flops and the buffers. A comparison of the two edges before conversion, on VCC, would remove the converters from the spread. The flop offsets would remain.

## Both paths under mismatch

A Monte Carlo of the two detector paths alone, each a ring_buf, a cml_dff and the present cml2cmos from one clock and one data edge, gives a sigma of 9.38 ps for the converters' difference over 199 seeds at typical, against 1.05 ps for the buffers and 1.44 ps for the flops (whole path 9.63 ps, schematic, runs/skew/paths_mc). This is recorded in "Mismatch of the two detector paths". It agrees with the 8.1 ps of the converter-pair deck within the 20 seeds' uncertainty.

## Delay and power

On the cml2cmos testbench (800 MHz from the retimer flops, bias from the bias block, schematic, `python3 -m bench.spice bench/blocks/cml2cmos.sp --corner CORNER --cells cml2cmos,cml_dff,cmos2cml,ring_buf,pfd,bias`) attempt 3 is faster at every corner and draws about 0.5 mW more at typical. The three copies add about 1.5 mW, which puts the loop's 39.9 mW of the last typical run near 41.4 mW, inside its 45 mW.

| Corner | Rise delay (ps) | Fall delay (ps) | VCC (mW) | VDD (mW) |
|---|---|---|---|---|
| tt | 196.3 (215.8) | 205.0 (232.5) | 0.63 (0.25) | 0.30 (0.19) |
| slow | 296.6 (299.0) | 279.7 (319.9) | 0.54 (0.22) | 0.24 (0.15) |
| fast | 147.9 (166.4) | 159.4 (180.2) | 0.74 (0.30) | 0.36 (0.23) |

The figures of the present cell are in parentheses.

On the divider testbench at slow (`python3 -m bench.divider --n 31 --jobs 1 --corner slow`, schematic) attempt 3 gives an MC path of 751.9 ps against 763.1 ps, a tc path of 766.2 ps against 774.2 ps, and N = 31 still counts 31.

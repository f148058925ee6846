# Mismatch of the two detector paths

The two detector paths of pll_top are the same three stages: a ring_buf, a cml_dff and a cml2cmos into the pfd. This Monte Carlo simulates them alone, from one ideal clock edge and one ideal data edge, so that the difference between the paths is mismatch and nothing else. Each block takes 50 uA from an ideal source, every net carries pll_top's wire load, and the clock has the ring's levels near 3.2 GHz at typical. The deck and its start are described in the note on the start of the detector-path deck. Mismatch is drawn as signoff draws a sample: the kit's mismatch sections for MOS, resistors, capacitors and HBTs, and `.option seed=N` for seeds 1 to 200.

The run was

    python3 -m bench.detector_paths --corner tt --seeds 200 --first 1 --jobs 1 --dir runs/skew/paths_mc

on the schematic at typical. It took 2215 s of CPU and 2349 s of wall time on one core.

## Results

199 of the 200 seeds ran. Each difference is the feedback path's stage delay less the reference path's, from the measured clock crossing to each stage's rising output crossing.

| Stage | Mean (ps) | Sigma (ps) |
|---|---|---|
| ring_buf | -0.05 | 1.05 |
| cml_dff | -0.02 | 1.44 |
| cml2cmos | +0.61 | 9.38 |
| ring_buf and cml_dff | -0.07 | 1.76 |
| whole path | +0.54 | 9.63 |

The whole-path differences range from -26.15 to +23.99 ps, and 3 sigma is 28.9 ps. With 199 seeds the sigma is known to about 7 % (8.7 to 10.6 ps at 95 %). Seeds 1 to 40 alone give 10.20 ps, against 10.1 ps in the 40-seed run of the design review (0.7, 1.6 and 9.7 ps by stage). Without mismatch (seed 0, runs/skew/paths_try) the stages take 9.39, 32.65 and 208.68 ps in both paths.

The converters carry the spread. Each converter's own delay has a sigma of 6.4 to 6.7 ps (3.1 % of its 208.5 ps), and the two copies are drawn independently. The buffers and flops together give 1.76 ps, close to the architecture's 1.85 ps for the two paths up to the flops, and inside the 2 ps that the plan allows for the path difference. The present paths miss that budget by a factor of about five, so the converters must leave the timing path, as the plan's comparison in CML does.

## What failed

Seed 57 stopped at the first time step (0.97 ps) with a time step too small in the feedback path's converter, at its second follower (x_c2c_fb.xqgn). A 2 ns supply ramp stopped at the same point (runs/skew/paths_seed57_ramp2). With gear integration in place of trap the seed ran and gave -1.00 ps (runs/skew/paths_seed57_gear), but that run is not in the table, because every other seed used trap. It is the same device that stops some settling runs of the skew bench (see the note on repeated runs of the skew bench).

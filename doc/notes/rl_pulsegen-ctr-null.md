# ctr against the realignment null

ctr marks the instant at which stage 0 of the ring should cross when it sits on the realignment null. The ring's null lies about 55 ps after the pulse centre, roughly two stage delays of the pulse generator, so ctr is taken from a second replica stage (d2) rather than from the middle of the pulse. It passes through a dummy of the pulse AND, an upper pair on d2 whose tail runs through a diode-connected npn13G2 in place of the conducting lower device. ctr therefore keeps the delay of the AND's reference path and tracks the replica stage.

## Measurement

We recorded rl_p and rl_n from the rl_pulsegen testbench (ref_buf in front, 30 fF per side, the replica ring_buf and cml_dff on ctr and clr) and replayed them through 50 Ohm into the ring testbench at band 15, VCTRL = 1.25 V and strength code 8. One run without a pulse gives the free edges of stage 0. Three runs place the pulse centre 30, 55 and 80 ps ahead of one rising crossing of ph0p - ph0n, and the mean shift of four later crossings gives the correction per pulse. The null is the zero of a straight line through the three points.

| Corner | Ring (GHz) | beta | Null after centre (ps) | ctr after centre (ps) | ctr minus null (ps) |
|---|---|---|---|---|---|
| tt | 2.64 | 0.21 | 55.6 | 56.6 | +1.0 |
| slow | 2.05 | 0.23 | 67.8 | 75.6 | +7.8 |
| fast | 3.42 | 0.14 | 47.5 | 42.9 | -4.6 |

These are schematic figures. Band 15 runs at 2.05 GHz at the slow corner and 3.42 GHz at the fast corner, so those rows show the tracking with a slower and a faster ring rather than the locked case near 2.8 GHz. At the fast corner the correction is not linear over the three points (3.1, -2.3 and -4.0 ps), and the crossing between the first two alone would put the null at 44 ps.

## What failed

A single deck with ref_buf, rl_pulsegen and the ring did not reach an operating point at the typical corner. Newton's first step drove a VBIC self-heating temperature to NaN, and gmin stepping, source stepping and the transient ramp all failed, even with the ring fed from ideal sources and only sharing the supplies with the pulse generator. Each part converges on its own. Starting from zero with ramped supplies (uic) avoided the operating point, but the ring's isig and icc bias nodes were still falling after 8 ns and the ring had stopped. We therefore measure in two steps as described above.

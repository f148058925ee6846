# ring_vco: realignment null and strength step

This note describes the earlier circuit, which diverted current from both of stage 0's tails. The current circuit is described in "ring_vco: one-polarity realignment".

We first measured the correction with pulses 20 ps before and after stage 0's rising zero crossing. Both pulses delayed the edge (by 11 and 7 ps at code 8), so the slope came out with the wrong sign. Diverting a quarter of both tails does not collapse the differential at once. While the pulse overlaps the transition it mainly slows it, so every edge inside the pulse is delayed.

The correction changes sign only when the pulse ends before the crossing. At band 16 and 1.25 V the null lies 48 to 61 ps after the pulse centre, depending on the strength code, and beta is the slope there. The testbench therefore places the pulse 45 and 65 ps ahead of the crossing, and the detector alignment must use this measured null rather than the pulse centre.

With a strength step of 3.1 % of the tail, code 8 gave beta = 0.36. The step is now 2.2 % (0.35 of a 16-unit tail).

| Code | beta | Null after pulse centre (ps) |
|---|---|---|
| 2 | 0.13 | 61 |
| 8 | 0.26 | 52 |
| 15 | 0.41 | 48 |

# ring: fitting 32 bands from a few runs

The ring bench simulates bands 0 and 31 at every VCTRL point of the table, and a few bands in between, and fits the rest. We first took the added period of a band as proportional to its switched capacitance, so that the period of band c is T0 + S W(c), with T0 the period of band 0, S the extra period of band 31 and W(c) the sum of the bit weights set in c. At tt the fitted bands then missed the simulated ones by up to 7 % (band 7).

The added period grows faster than the capacitance. At 1.25 V and tt it is 8.2 ps for band 1 and 166.6 ps for band 16, and the step from band 30 to band 31 is 12.8 ps, so a unit capacitor adds about 1.6 times more period at the slow end than at the fast end. Each switch's on-resistance hides part of its capacitor, and more of it at the fast bands.

We now use T0 + S W(c)^p. The weights and p are fitted to the five single-bit bands and bands 7 and 24 at 1.10 and 1.40 V (at 1.10, 1.25 and 1.40 V before the cut described under Cost), and p is refitted at every point from the bands simulated there (band 12 at 0.80 and 1.70 V). Against all 32 bands simulated at 1.10, 1.25 and 1.40 V at tt the fitted frequencies are within 0.46 %, with p = 1.14. The bench fails when any simulated band differs from its fitted value by more than 1 %.

| Corner | p at 1.25 V | Weights of b0h to b4h (units of 1/31) | Worst band, own temperature | Worst band, other temperatures |
|---|---|---|---|---|
| tt, 27 C | 1.14 | 1.04, 2.03, 3.95, 7.97, 16.00 | 0.42 % | 0.43 % |
| slow, 125 C | 1.15 | 1.05, 2.05, 3.97, 7.98, 15.95 | 0.55 % | 0.46 % |
| fast, -40 C | 1.14 | 1.04, 2.02, 3.93, 7.96, 16.06 | 0.42 % | 0.44 % |

The worst band is taken over every simulated band, those kept out of the fit included (`signoff sim signoff/apprel.toml ring --corner C`, schematic).

The bench's own tables at slow and fast agree with all 32 bands simulated at 1.10, 1.25 and 1.40 V within 0.55 % and 0.42 %.

A band overlap is a difference of two fitted frequencies, so it carries up to twice the fit error. Inside the accepted window the least overlap reads low from the fitted table.

| Corner | Least overlap, fitted table | Least overlap, 96 simulated bands |
|---|---|---|
| tt | 0.98 % (bands 8, 9) | 1.21 % (bands 8, 9) |
| slow | 1.08 % (bands 2, 3) | 1.14 % (bands 0, 1) |
| fast | 1.06 % (bands 15, 16) | 1.28 % (bands 14, 15) |

## Temperature

The tables at -40, 27 and 125 C reuse the weights of the corner's own temperature, with bands 0 and 31 simulated at each temperature and band 12 at 0.80 and 1.70 V. Bands 11 and 21, simulated at 1.25 V at both other temperatures, agree with the fitted tables within 0.46 % at every corner.

A later `.temp` line overrides the header's `.temp` in ngspice 45, but `.option temp=` does not, and the run then proceeds at the header's temperature without an error. The bench places `.temp` after the header and checks the temperature that ngspice reports.

## Settling

Frequencies are read from 1.0 to 3.2 ns after the start-up kick. The period settles within 0.05 % by 1 ns, then keeps growing by about 0.3 % over the next 10 ns (band 0 at tt and 1.25 V, 227.7 to 228.3 ps, while band 31 drifts by 0.07 %). The table does not include that slow drift.

## Solver

With `.option klu` the operating point of the ring deck failed at fast, 27 C, band 0 and 1.40 V, with a time step too small at the bandgap's Q1 in the bias block. The default solver converges there and was no slower at tt, so the bench leaves the solver at its default. KLU with spice3 gmin stepping, which halves the skew bench's operating points, stops at tt with a time step too small at the same device.

## Cost

The bench simulates 64 points a corner. The fit bands run at 1.10 and 1.40 V only, and at the two other temperatures band 12 runs at 0.80 and 1.70 V only. Refitting the points of the last CI run without the 9 that the bench no longer simulates moves no table value by more than 0.09 % at any corner or temperature, and the figures as follows (`signoff sim signoff/apprel.toml ring --corner C` in CI, schematic).

| Corner | fmin (GHz) | fmax (GHz) | Least overlap, 73 points | Least overlap, 64 points | Worst table value |
|---|---|---|---|---|---|
| tt | 1.6352 | 4.5335 | 4.808 % | 4.806 % | 0.04 % |
| slow | 1.3298 | 3.4230 | 4.190 % | 4.192 % | 0.09 % |
| fast | 1.9849 | 5.8859 | 5.916 % | 5.914 % | 0.05 % |

The same refit of the planted fault's CI runs (b3h and b4h swapped) reads a least overlap of -31.1 %, -28.7 % and -33.1 % at tt, slow and fast, so the fault still fails the overlap row.

The bench itself at tt (`signoff sim signoff/apprel.toml ring --corner tt -j 1 --out runs/pulse/ring_tt`, schematic) gave the same fmin and fmax, a least overlap of 4.806 % and a fit error of 0.44 % in 417 s of CPU, against 443 s for 73 points in CI. The machine ran about seven other ngspice jobs at the time, which makes each run about a fifth slower than alone.

A run costs about 5.5 s alone, of which the transient is 3.8 s, so five minutes a corner would need about 50 points. Fitting the weights at 1.25 V only (59 points) moved the least overlap by up to 0.07 points at slow. Reading the frequency up to 2.2 or 2.5 ns instead of 3.2 ns moved single bands by up to 0.2 %, because the period still settles after 1 ns. Sizing each run's time step on an estimate of its own frequency (56 steps a cycle) took the tt run to 336 s, but moved single points by up to 700 ppm and the least overlap to 4.694 % (runs/pulse/ring_tt_steps). The bench keeps 60 steps a cycle on the rough guess.

The ring bench now simulates its corner's own temperature only, where its rows are read, and the tables at the other temperatures come from the model's full fit.

# ring: band overlap inside the accepted window

Band search (Apprel architecture, Control logic, step 3) accepts a band only when VCTRL settles inside the centre window, 1.25 V plus or minus half a band step and 40 mV. The ring bench takes the band step as the median, over adjacent bands running from 2.4 to 3.2 GHz at 1.25 V, of their frequency difference over their gain, and reads fmin, fmax and the overlap of adjacent bands inside that window only.

Inside the window every band covers the band step plus 80 mV of VCTRL. Two adjacent bands whose own step equals the median therefore overlap by 80 mV times the relative gain K/f, which is 0.18 to 0.24 per volt on the schematic. That is 1.4 to 1.9 %, short of the 3 % that the specification asks, whatever the band step. Where the local step exceeds the median the overlap is smaller still, and the least overlap falls on such a pair at every corner.

| Corner | Window (V) | Band step (mV) | fmin (GHz) | fmax (GHz) | Least overlap | Pair | Local step (mV) | K/f (1/V) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 1.138 to 1.362 | 144.5 | 1.670 | 4.470 | 0.98 % | 8, 9 | 176.7 | 0.21 |
| slow, 125 C | 1.125 to 1.375 | 169.4 | 1.352 | 3.372 | 1.08 % | 2, 3 | 187.7 | 0.18 |
| fast, -40 C | 1.151 to 1.349 | 118.5 | 2.037 | 5.795 | 1.06 % | 15, 16 | 154.3 | 0.23 |

The figures come from the schematic (`signoff sim signoff/apprel.toml ring --corner C`), with the fitted band table of the note "ring: fitting 32 bands from a few runs". All 32 bands simulated at 1.10, 1.25 and 1.40 V give a least overlap of 1.21, 1.14 and 1.28 % at tt, slow and fast, so the shortfall is not an error of the fit.

## What would meet 3 %

The overlap of a pair is about K (s + 2m - s_local) / f, with s the median step, m the margin and s_local the pair's own step. Solving for 3 % at the worst pair gives a margin of about 88 mV at tt, 91 mV at slow and 82 mV at fast. By this estimate a margin of 90 mV each side (a window of about 1.09 to 1.41 V at tt) would meet the row on the schematic. It has not been run, and it costs 50 mV of VCTRL headroom for drift after calibration, which the ramp rows must then confirm. The other way is a relative gain of at least 0.375 per volt with the present margin, nearly twice what vco_vi gives now.

The high end at slow is 3.37 GHz inside the window. That meets the 3.2 GHz row on the schematic, but not the 4.6 GHz that a drawn ring at 0.7 of the schematic would need.

## Fix

We widened the window that band search accepts instead of the ring's gain. The logic's WINDOW_LOW and
WINDOW_HIGH now reset to codes 10 and 19, which is 1.05 to 1.45 V on vctrl_mon's taps, and the ring bench
reads the window from those codes. The window holds the largest local band step (188 mV at slow) with about
210 mV to spare, so adjacent bands overlap by K/f times that. Recomputed from the band tables of the runs
above, the least overlap is 4.81 % at tt and 5.92 % at fast. The band search still picks the band nearest
the centre, so the wider window only decides between lock and cal_fail. A band accepted near an edge leaves
less VCTRL for drift after calibration, which the model's ramp rows check.

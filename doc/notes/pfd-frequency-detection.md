# pfd: frequency detection with narrow input pulses

With the feedback 1 % fast, a phase-frequency detector must pump down on average over a beat. Ours pumps up at every corner, and as much with the feedback 1 % slow.

## Fault

The beat bench (`python3 -m bench.detector --corner C --jobs 2`, schematic) drives pfd, cp and lpf through both cml2cmos converters with the input shapes of pll_top: ref high for 4.9 ns of each 10 ns and fb a 1.4 ns pulse, the feedback at 101 or 99 MHz, and integrates the pump's charge over one whole beat of 100 reference cycles. At an 8 ps step:

| Per reference cycle | tt | slow | fast |
|---|---|---|---|
| Net charge, fb 1 % fast (fC) | +46.58 | +41.78 | +51.42 |
| Net charge, fb 1 % slow (fC) | +47.27 | +42.50 | +53.29 |
| up and dn high, fb 1 % fast (ns) | 3.22, 0.93 | 3.33, 1.09 | 3.12, 0.84 |

`signoff sim signoff/apprel.toml detector --corner tt,slow,fast` at the bench's own 40 ps step gives +46.29, +41.49 and +52.55 fC with the feedback fast and +47.02, +42.26 and +53.39 fC with it slow.

## Cause

u_y is a static NAND of u_x and ref_h, so its pMOS on ref_h pulls it high again as soon as ref_h falls, and up follows ref_h. dn follows fb_h in the same way. The reset fires only when up and dn are high together, so whenever the feedback edge falls outside ref's high phase and the ref edge outside the fb pulse, neither flop is reset: up repeats ref_pfd and dn repeats fb_pfd, and the net charge follows the difference of their widths (about 3.5 ns of up), whatever the frequency error. The phase sweep of the pfd and cp testbench stays within 150 ps, where the two pulses overlap, so it never showed this.

## Fix tried, not in this revision

The ref_h pMOS of u_y reached u_y through a pMOS gated by up (0.6 / 0.45 um), and a weak keeper on up (0.3 / 0.9 um) held u_y low while up was set; the same on the dn side. On the beat bench at an 8 ps step the net charge with the feedback 1 % fast was -73.06, -54.15 and -90.68 fC at tt, slow and fast, and +75.86, +55.98 and +92.92 fC with it 1 % slow. On the pfd and cp testbench the gain was 1.11, 1.01 and 1.23 times nominal, the on-time 310, 467 and 221 ps and the residue -0.00, 0.48 and -0.41 fC, with pe_big as before. A fb edge within about 1.4 ns after the ref edge was lost while d_x re-armed, so dn stayed high 4.01 ns a cycle at tt rather than the 5.03 ns of an ideal tri-state detector.

A flop that holds with its input low broke the loop bench's starts. Its power-up snapshot held dn set, and with the flops put in their reset state at each restart, the whole-loop runs still began with a feedback edge 10 ns before the first reference edge, which set dn until that edge, across the pump's enable. `signoff sim signoff/apprel.toml loop --corner tt,slow,fast` then drew -69.9, -58.0 and -68.7 ps of on-time a cycle over the ten transistor cycles, and the spur, met before, was not read. The whole-loop run must meet that stray edge with a reference edge, or reset the detector, before the pump is enabled; that is not yet done.

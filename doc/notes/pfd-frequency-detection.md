# pfd: frequency detection with narrow input pulses

With the feedback 1 % fast, a phase-frequency detector must pump down on average over a beat. Ours pumped up at every corner, and as much with the feedback 1 % slow.

## Fault

The beat bench (`python3 -m bench.detector --corner C --jobs 2`, schematic) drives pfd, cp and lpf through both cml2cmos converters with the input shapes of pll_top: ref high for 4.9 ns of each 10 ns and fb a 1.4 ns pulse, the feedback at 101 or 99 MHz, and integrates the pump's charge over one whole beat of 100 reference cycles. On the earlier pfd, at an 8 ps step:

| Per reference cycle | tt | slow | fast |
|---|---|---|---|
| Net charge, fb 1 % fast (fC) | +46.58 | +41.78 | +51.42 |
| Net charge, fb 1 % slow (fC) | +47.27 | +42.50 | +53.29 |
| up and dn high, fb 1 % fast (ns) | 3.22, 0.93 | 3.33, 1.09 | 3.12, 0.84 |

## Cause

u_y was a static NAND of u_x and ref_h, so its pMOS on ref_h pulled it high again as soon as ref_h fell, and up followed ref_h. dn followed fb_h in the same way. The reset fires only when up and dn are high together, so whenever the feedback edge fell outside ref's high phase and the ref edge outside the fb pulse, neither flop was reset: up repeated ref_pfd and dn repeated fb_pfd, and the net charge followed the difference of their widths (about 3.5 ns of up), whatever the frequency error. The phase sweep of the pfd and cp testbench stays within 150 ps, where the two pulses overlap, so it never showed this.

## Fix

The ref_h pMOS of u_y now reaches u_y through a pMOS gated by up (Muypb, Muypc), so with ref low u_y returns high only once up is off, and a weak keeper on up (Muynk, 0.3 / 0.9 um) holds u_y low while up is set. up therefore holds from the ref edge until rst, whatever the width of ref's high phase. dn has the same pair (Mdypb, Mdypc) and keeper (Mdynk).

| Per reference cycle, 8 ps step | tt | slow | fast |
|---|---|---|---|
| Net charge, fb 1 % fast (fC) | -73.06 | -54.15 | -90.68 |
| Net charge, fb 1 % slow (fC) | +75.86 | +55.98 | +92.92 |
| up and dn high, fb 1 % fast (ns) | 0.38, 4.01 | 0.63, 3.65 | 0.25, 4.27 |
| up and dn high, fb 1 % slow (ns) | 4.07, 0.37 | 3.64, 0.63 | 4.34, 0.24 |

An ideal tri-state detector with the same on-time would keep dn high for 5.03 ns a cycle with the feedback 1 % fast. The rest is the detector's blind zone: a waveform run of the fast case at tt shows that a fb edge that comes within about 1.4 ns after the ref edge finds d_x not yet re-armed from the reset that this ref edge started, and is lost, so the detector slips a cycle when the feedback edge comes 1.39 ns after the ref edge rather than at the ref edge itself. The bench now steps at 40 ps, which moves the charge at tt by 0.2 % and 0.6 % against the 8 ps step at a third of the CPU.

On the pfd and cp testbench (schematic) the change leaves the gain at 1.11, 1.01 and 1.23 times nominal at tt, slow and fast (1.10, 1.00 and 1.19 before; at fast the fb-early side rose from 1.16 to 1.22), the on-time at 310, 467 and 221 ps (317, 478, 226), the residue at -0.00, 0.48 and -0.41 fC, and pe_big as before: set at 150 ps at tt, clear at slow, set at 100 ps at fast. The frequency-detection rows are `frequency_detect_fast` and `frequency_detect_slow` at every corner; at the 40 ps step the timed CI run of revision c3ee1ed printed 73.18 and 75.44 fC at tt, 52.74 and 55.88 fC at slow and 90.54 and 90.86 fC at fast. Since a flop now stays set with its input low, the loop bench's restarts put both flops in their reset state, and the transistor runs pair the restart's first feedback edge with a pilot reference edge before the pump is enabled (note "Starting the transistor loop"). Without the pilot, that edge set dn across the pump's enable and the ten transistor cycles drew -69.9, -58.0 and -68.7 ps of on-time a cycle at tt, slow and fast. With it, `signoff sim signoff/apprel.toml loop --corner tt,slow,fast` gives a spur of -46.92, -36.29 and -69.89 dBc (-46.95, -36.34 and -68.81 dBc on the earlier pfd) and a settled charge of +8.07, +7.93 and +3.45 ps a cycle (+7.56, +7.61 and +3.33 ps). The top-level run at slow in which the pump kept charging C1 while the ring ran fast was not repeated on the mended pfd.

# vco_vi: noise on the ring's tails

The jitter estimate is dominated by noise that vco_vi and the ring's mirror diodes put on all the tails together. This note records three attempts on that noise. None of them is in the design yet. The best one (attempt 3, below) brings the estimate at tt from 7.55 to 5.47 ps, still above 4 ps, and it moves beta by 11 %, so it needs the model refitted at every corner, the trim and the register reset values refitted, and the loop run again before it can land.

## Attempt 3 circuit

In attempt 3 vco_vi sets the steering current with a wide nMOS (MNV) whose source follows VCTRL into a resistor to ground (RVN). A pMOS mirror (MPV) turns that current around, adds 1.1 times it to isig (MPV3) and, through MNV2, takes 1.15 times it from icc (MNV3). The fixed currents come from one degenerated pMOS reference: MPD, MPS and MPC each drop 0.3 V across their own rppd (RD, RS, RC, gm R near 3.5), and MN1 feeds the reference 100 uA from the 50 uA ibias input. Every current is four times what it was, and the ring's mirror diodes (MRS, MRC) have 28 units instead of 7, so the diodes run at the same current density and isig and icc sit at the same voltages. The pulse generator's and the realignment's mirrors on isig and icc are therefore unchanged.

Its netlist (the ports are those of the present vco_vi, and the ring's mirror diodes MRS and MRC go from 7 to 28 units):

```
XMN0 ibias ibias GND GND sg13_hv_nmos w=4e-6 l=2e-6 ng=1 m=2
XMN1 pbias ibias GND GND sg13_hv_nmos w=4e-6 l=2e-6 ng=1 m=4
XMPD pbias pbias sd VCC sg13_hv_pmos w=8e-6 l=1e-6 ng=1 m=40
XMPS isig pbias ss VCC sg13_hv_pmos w=8e-6 l=1e-6 ng=1 m=119
XMPC icc pbias sc VCC sg13_hv_pmos w=8e-6 l=1e-6 ng=1 m=78
XRD VCC sd GND rppd w=1e-6 l=46e-6 m=4 b=0
XRS VCC ss GND rppd w=1e-6 l=46.4e-6 m=12 b=0
XRC VCC sc GND rppd w=1e-6 l=47.2e-6 m=8 b=0
XMNV dv vctrl vsn GND sg13_hv_nmos w=20e-6 l=1e-6 ng=1 m=4
XRVN vsn GND GND rppd w=0.5e-6 l=115e-6 m=4 b=0
XMPV dv dv VCC VCC sg13_hv_pmos w=8e-6 l=1e-6 ng=1 m=16
XMPV3 isig dv VCC VCC sg13_hv_pmos w=8.8e-6 l=1e-6 ng=1 m=16
XMPV2 nv dv VCC VCC sg13_hv_pmos w=8e-6 l=1e-6 ng=1 m=16
XMNV2 nv nv GND GND sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=4
XMNV3 icc nv GND GND sg13_hv_nmos w=2.3e-6 l=2e-6 ng=1 m=4
```

At tt the tail currents follow the previous design within 0.7 % from 0.8 to 1.6 V of VCTRL, so KVCO and the band table hold at tt. Above 1.6 V the old stage was running out of headroom, and the two part by up to 3 %. The old follower with its current source (MPB) left the source of MPF near VCC - 0.1 V at 1.7 V at slow. MNV needs no current source and stays linear to 1.8 V at every corner.

## Where the noise was

The estimate put the noise of vco_vi and the isig mirror on the four signal tails alone, through four times the signal tail's mean sensitivity. The cross-coupled tails follow icc, which is fed from the same reference and the same steering current, and their mean sensitivity has the opposite sign (+250 s/C for the signal tail, -341 s/C for the cross-coupled tail at tt, N = 28). The steering current moves isig and icc in opposite directions, so its noise adds on both kinds of tail. Noise of the shared reference moves both in the same direction and partly cancels.

The attempt's model takes the noise that each kind of tail shares with its own kind from a tail copy on isig and one on icc, and their cross term from the sum and difference of the two, in one `.noise` run each. Each tail's own noise is taken out of the common part, because the ring's white term already counts it once per tail. On the previous circuit this raises the tt estimate from 7.55 to 8.90 ps (N = 24), because the icc side adds more than the shared reference takes away.

Breakdown of the common noise on the previous circuit at tt, 4 MHz, weighted by the two sensitivities:

| Device | Share |
|---|---|
| MPB, the follower's current source | 24 % |
| MRS and MRC, the ring's mirror diodes (ratio 46/7 and 48/7) | 31 % |
| MPS, MPC and MPD, fixed currents and their reference | 26 % |
| steering mirrors (MNF, MNF1, MNF2, MPF2, MPF3) | 9 % |
| MN0, MN1, RV | 4 % |
| the tail copies' own noise, not counted here | 5 % |

Below 100 kHz the diodes' flicker is 75 to 80 % of it.

## Attempts

Every figure below is the model's jitter estimate at tt, N = 24, band and code from the fitted tt parameters and the trim's reset values. The screens ran the noise deck on the attempt's netlist and recomputed the estimate with the sensitivities and tuning of `model/fitted/tt.json`, both with the previous signal-tail-only weighting and with both kinds of tail.

| Circuit | Signal tails only | Both kinds of tail | Run |
|---|---|---|---|
| Previous vco_vi | 7.55 ps | 8.90 ps | screen, schematic noise deck |
| 1: fixed currents degenerated and filtered, MPB on its own reference | 6.57 ps | 9.69 ps | screen |
| 2: every current and both diodes four times larger | 5.41 ps | 5.66 ps | screen |
| 2, eight times | 4.96 ps | 4.91 ps | screen |
| 3: as 2, with the nMOS steering stage and one degenerated reference | 5.19 ps | 5.10 ps | screen |
| 3, model bench (below) | 5.58 ps | 5.47 ps | `signoff sim signoff/apprel.toml model --corner tt` |

1. We put 0.3 V of degeneration on MPD, MPS and MPC, filtered their gate line (100 kOhm of rppd and 2000 um2 of pMOS gate as a capacitor), and gave MPB a separate undegenerated reference (MN2, MPD2), since MPB has no headroom for degeneration. The signal-tail figure fell, but with both kinds of tail it rose to 9.69 ps, because MPB's reference noise no longer met the opposite share in MPS and MPC. We did not filter MPB's own line, since below the corner the filter resistor's noise reaches the steering current as 4kTR times gm squared of an undegenerated device. The same split at four times the currents (attempt 2's scaling) gave 5.39 and 6.29 ps.
2. The diodes' noise reaches a tail at the mirror ratio, so the diode and everything in vco_vi ran at four times the current, with MRS and MRC at 28 units. The relative noise of every device ahead of the tails falls by four. This adds 1.5 mW at tt. Eight times gives 4.91 ps for 3.5 mW.
3. We removed MPB. The steering current is now the drain current of MNV into RVN, whose own noise is 4kT/RVN and whose nMOS noise is cut by gm RVN of about 8. MPS and MPC keep 0.3 V of degeneration on one reference, whose noise now moves both kinds of tail in proportion and largely cancels (MPD, MN0 and MN1 are each under 0.5 % of the common term at 4 MHz). The fixed currents (119 and 78 units) and RVN were fitted so that the tails follow the previous ones at tt. This adds 1.24 mW at tt (vco_vi with its diodes draws 748 uA from VCC against 250 uA, ibias included in both).

In attempt 3 what is left is the diodes (about 58 % of the common term at 4 MHz), the steering mirror (25 %) and the degeneration resistors (10 %).

## Result

The model bench on attempt 3 (`signoff sim signoff/apprel.toml model --corner tt`, schematic, model rows with the trim's reset values) against the previous CI run at tt:

| Figure | Previous | Attempt 3 |
|---|---|---|
| jitter_rms_ps, estimate, N = 24 | 7.55 | 5.47 |
| same, signal tails only as before | 7.55 | 5.58 |
| ring white | 3.85 | 4.06 |
| ring tails, flicker | 0.91 | 1.00 |
| vco_vi and the mirror diodes | 6.43 | 3.51 |
| estimate without that term | 3.96 | 4.20 |
| jtf_bw_mhz, worst N | 4.31 | 4.02 |
| jtf_peak_db | 0.09 | 0.11 |
| beta at N = 28, code 8 | 0.216 | 0.192 |
| KVCO, band 18 (GHz/V) | 0.537 | 0.556 |
| ramp cycles out of lock, band changes | 0, 0 | 0, 0 |

Realignment is about 11 % weaker at every measured code and N (fine sweeps at N = 24, 28 and 32), and its stable point moves 1.2 to 1.4 ps later. The DC currents of the realignment and pulse-generator mirrors are unchanged, so we suspect the stiffer isig node, which now takes less kick-back from the realignment pairs, but we have not run a check that separates it. At the reset trim the lower beta costs bandwidth and raises the ring's own white term, so the estimate without vco_vi's term rises above 4 ps. With the trim fitted to tt alone (`python3 -m model --from-fitted` on that run's parameters with `--own-trim`) the bandwidth is 4.73 to 5.17 MHz and the estimate 4.85 ps (N = 32). KVCO is 3 to 5 % higher across the bands.

Screens at slow and fast, with the device noise of attempt 3 and the rest of `model/fitted/slow.json` and `fast.json` (VCTRL, sensitivities and beta of the previous circuit), give 4.80 ps (N = 32) and 4.89 ps (N = 24), against 7.53 and 6.56 ps. The model bench has not run at slow or fast.

## Corners

The nMOS steering stage moves the tuning at slow and fast, because its offset follows the nMOS threshold where the old one followed the pMOS follower's. Against the previous design, at equal VCTRL the signal tail carries about 3 % more at slow and 2 % less at fast, and the cross-coupled tail about 5 % less and 5 % more, which is about 0.2 V of VCTRL. The ring bench still meets its rows:

| Ring row (ring bench, schematic) | tt | slow | fast | Limit |
|---|---|---|---|---|
| fmin, accepted window | 1.63 GHz (1.64) | 1.36 GHz (1.33) | 1.98 GHz (1.98) | at most 2.4 GHz |
| fmax, accepted window | 4.53 GHz (4.53) | 3.46 GHz (3.42) | 5.88 GHz (5.89) | at least 3.2 GHz |
| least band overlap | 5.04 % (4.8) | 3.83 % (4.2) | 6.54 % (5.9) | at least 3 % |

Figures in parentheses are the previous CI run.

## What is left

The limit is not met. Without the common tail noise the estimate was 3.96 ps at tt, of which the ring's own white noise is 3.85 ps, so the common term must stay below about 0.54 ps. Attempt 3 leaves 3.5 ps on the bench. The diodes need a lower mirror ratio still, at about 2 mW for the next doubling, and the steering mirror a higher current. The ring's white term has to come down as well before 4 ps is within reach.

Landing attempt 3 needs the model bench run again at each corner, because the attempt's estimate reads noise spectra that the present fitted parameters do not hold, then the trim and the register reset values refitted for the lower beta. The loop bench restarts from snapshots that include pbias, which in the attempt carries 3.3 times the gate area on a degenerated diode, so it settles more slowly than the 8 ns seen before. We have not measured it.

The estimate on the present design also changes once the cross-coupled tails are counted: 8.90 ps at tt (N = 24) against the 7.55 ps that the model bench prints, which counts the signal tails alone (screen on the present netlist).

# ctr against the realignment null

ctr marks the instant at which stage 0 of the ring should cross when realignment holds it on its stable point. It passes through the same ring_buf, cml_dff and cml2cmos as the ring's retimed edge, so any difference between ctr and the stable point reaches the detector as skew.

## Circuit

The reference drives two quarter-scale copies of a ring stage. Each has the ring stage's signal pair and cross-coupled pair, tails mirrored from isig and icc, and loads four times the ring's, so that its swing is the ring's. The first copy (d0) drives the pulse AND and the width stage, and the second (c0) drives the dummy AND that makes ctr. Only d0 carries the band loads, switched by the band bits, and a small fixed load. The fixed delays of the two copies cancel, so ctr leads the pulse by a share of the ring's stage delay that grows with the band in use.

| Device | Size | Reason |
|---|---|---|
| RD1, RD2, RE1, RE2 | rppd 1 x 4.54 um (1.24 kOhm) | four ring loads (309 Ohm), same swing at a quarter of the current |
| MD1, ME1 | 12 x 2 um on isig | 12 of the ring tail's 46 fingers |
| MD2, ME2 | 12 x 1 um on icc | 12 of the ring tail's 48 fingers |
| CK0 to CK4 (d0 only) | cap_cmim 1.5 um, 8, 4 and 2 in series for b0 to b2, 1 and 2 in parallel for b3 and b4 | 0.45 fF a band unit, sets the move of ctr from N = 24 to 32 |
| MS0 to MS4 | sg13_hv_nmos 0.3 um (b0 to b2), 0.82 um (b3, b4) | band switches |
| CDFP, CDFN (d0 only) | cap_cmim 1.2 um (2.35 fF) | centres ctr on the stable point at typical |

isig and icc see only the gates of the four tails, so the ring's bias does not move (2.40004 and 3.19725 GHz on the skew bench at N = 24 and 32 with the replicas, at the VCTRL that the old netlist needed). The block draws 1.57 mA at typical instead of 1.06 mA (3.9 mW).

## Cause

The stable point, taken as the pulse centre after ph0's rising crossing, moves with N and with the corner. At code 8 it is 27.4 ps at N = 24 and 21.1 ps at N = 32 at typical, 35.9 ps at slow and 18.4 ps at fast (N = 24). The corner term follows the pulse width, which the bandgap-biased width stage sets. The earlier ctr came from a dummy AND on the reference with fixed loads, 5.5 ps before the pulse centre at typical, so the skew was -6.5 to -28.1 ps at typical, -30.7 ps at slow and -19.2 ps at fast.

A ring-stage copy in ctr's own path moves the wrong way. At a higher N the stable point lies nearer the pulse centre, so ctr must come later against the pulse, while a stage copy in ctr's path makes ctr earlier at a higher N. The copy with the band loads therefore sits in the pulse's path, and an equal copy without them in ctr's path.

## Results

Skew bench at code 8, schematic, from `bench.skew.measure_case` without the capture check (runs/pulse/v3, started from each corner's band and VCTRL, VCTRL then tuned on the deck). ctr lead is the time from ctr's crossing to the pulse centre.

| Corner | N | Band, VCTRL | Stable point (ps) | ctr lead (ps) | beta | Skew (ps) |
|---|---|---|---|---|---|---|
| tt | 24 | 18, 1.27257 V | 27.73 | 30.18 | 0.188 | -3.19 |
| tt | 32 | 9, 1.27354 V | 21.21 | 25.43 | 0.260 | -0.50 |
| slow | 24 | 10, 1.30453 V | 35.24 | 36.37 | 0.243 | -5.07 |
| slow | 32 | 1, 1.31378 V | 26.27 | 30.78 | 0.258 | +2.31 |
| fast | 24 | 25, 1.03768 V | 19.88 | 26.85 | 0.104 | +2.87 |
| fast | 32 | 15, 1.03770 V | 14.70 | 22.27 | 0.174 | +3.46 |

The tt case at N = 24 ran with the retimer's D half a ring period ahead, the others three quarters (see the note on the skew bench). At slow and N = 32 the half period put D near the flop's setup time and read 9.7 ps more.

The stable point moves by about 13 ps between codes 2 and 8 and by under 1 ps between codes 8 and 15, and ctr cannot follow the code. The strength trim must therefore keep to codes where the stable point has settled (see the note on the skew bench for the codes measured).

## What failed

- With twice the band unit (0.6 fF at 1.2 um) and a 2.72 um fixed load, ctr crossed 40 ps before the pulse centre on the testbench near 3.2 GHz, 16 ps earlier than the stable point needs.
- With a 1.8 um fixed load (runs/pulse/v2) the skew was +0.8 and +4.7 ps at typical, +2.0 ps at slow and +6.0 and +7.0 ps at fast. The 1.2 um load moved every case by about 4 ps.

## Testbench

The rl_pulsegen testbench ramped every block's supply, and vco_vi's mirror gate then takes over 100 ns to settle. At the recorded pulse isig sat at 0.61 V instead of 0.81 V, so the ring's tails and realignment pairs ran nearly without current, and the replica stages would have had no tail current at all. The ring, vco_vi, level_up and the ring's buffers now sit on a steady supply, so the operating point settles vco_vi. On this testbench the old circuit gives ctr 5.5 ps before the pulse centre, as the skew bench does in place, and the 19.8 ps of the earlier table came from the unbiased ring.

| Testbench at typical, ring near 3.2 GHz | Old circuit | Replica stages |
|---|---|---|
| Pulse width (ps) | 54.9 | 53.3 |
| Reference to pulse (ps) | 18.4 | 64.3 |
| ctr after the pulse centre (ps) | -5.5 | -25.7 |
| Peak rl_p - rl_n (V) | 0.188 | 0.189 |
| Supply current (mA) | 1.06 | 1.57 |

These come from `python3 -m bench.spice bench/blocks/rl_pulsegen.sp --corner tt --cells ref_buf,rl_pulsegen,ring_buf,cml_dff,cml2cmos,bias,ring_vco,vco_vi,level_up,lpf` (runs/pulse/tb2old_tt and runs/pulse/tb2_tt).

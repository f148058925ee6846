# Behavioural blocks

These subcircuits stand in for the 17 blocks so that the loop deck, its presets and its measurements can be debugged before the transistor blocks exist. They are bench aids and never part of the signed-off loop. Each file holds one `.subckt` with exactly the ports of the block, in the same order, so a behavioural file and the netlist in build/ can replace each other one for one.

The models use B sources, linear controlled sources, ideal lossless lines for delays, and ideal R and C. They follow the team's signal levels:

- CML is VCC high and VCC - 0.3 V low, and rl_p/rl_n sit at VCC - 0.85 V and VCC - 1.15 V.
- CMOS outputs swing 0 to VDD, and VCC logic 0 to VCC.
- Every `ibias` input sinks its 50 uA through 16 kOhm (0.8 V), and the pump's `iref` sinks 20 uA through 40 kOhm.
- Each block draws its share of the power budget from its supplies as a constant current.

## Blocks

| Block | Behaviour | Timing |
|---|---|---|
| ring_vco | Phase model, f = f0(band) (1 + (0.6/2.8) (V(isig) - 1.25)), bands 3% apart, band 16 at 2.8 GHz. Eight CML phases 45 degrees apart with about 20 ps edges. Realignment takes beta = 0.08 + 0.32 code/15 of the stage 0 error against the pulse centre, and code 0 turns it off | The correction lands within about 30 ps after the pulse |
| vco_vi | isig carries VCTRL and icc carries VCC - VCTRL, each through 1 Ohm | |
| ref_buf | 1.2 V CMOS in, CML out | 30 ps |
| rl_pulsegen | Pulse from 20 to 80 ps after the ref_p crossing, ctr rising at 50 ps, clr high from 1.0 to 1.3 ns after the falling crossing | |
| ring_buf, out_buf | CML buffers | 20 ps, 30 ps |
| cml_dff | Rising-edge flop, cleared while clr_p is 0.15 V above clr_n, as in the transistor flop | 40 ps from clock to q |
| presc45 | Divides by 4, or by 5 when mc is high, with mc sampled once per output cycle | 40 ps from clock to out |
| swallow_cnt | N = 4P + S with P = 6 + p code and S = s code. tc is high for one clk cycle of every P and mc for the first S | 100 ps from clk |
| cml2cmos, cmos2cml | Level conversion | 50 ps |
| pfd | Tri-state detector with up and dn at 0/VCC. pe_big is set when the error exceeds 150 ps and holds until the next comparison ends | 100 ps reset delay |
| cp | 20 uA pump that copies iref, gated by en. Preset connects vctrl and c1 to vpre through 100 Ohm | |
| lpf | R1 = 12 kOhm, C1 = 60 pF, C2 = 1.5 pF | |
| vctrl_mon | vmid = 1.25 V, tap = 0.65 + 1.2 code/31 V, cmp high when VCTRL is above the tap | |
| bias | 50 uA outputs and a 20 uA iref_cp from VCC, vbg = 1.2 V, all off with en low | |
| level_up | outN = VCC when inN is above VDD/2 | |

## Closing the loop on the stand-ins

The loop bench takes a folder of stand-ins in place of the transistor netlists, and then runs the same
top level (`design/pll_top.spice`), the same presets and the same measurements:

```
python3 -m bench.loop --cells bench/behavioural --band 16 --vctrl 1.25 --dir runs/loop/behavioural
```

The stand-ins power up from zero in every run, because their delay lines keep a history that a restart from
node voltages loses. At the typical corner the behavioural loop gives:

| Figure | Value |
|---|---|
| locked | 1 |
| Phase error at the first comparison | 77.7 ps |
| Phase error over the last 10 cycles | -20.1 ps |
| VCTRL change over the last 10 cycles | 0.027 mV |
| Filter charge over the first five pumped cycles, per nominal pump charge | 0.98 |
| Net pump charge per cycle over the last 10 cycles, as on-time | -18.9 ps |
| Reference spur | -37.0 dBc |
| CPU time of the closed run | 57 s |

The -20 ps error is the offset between the stand-ins' realignment null and their detector path. The pump
is still integrating it at the end of the run, as the net charge shows, so the spur above is not the
settled one.

## Status

The stand-ins still model the earlier realignment on both tails of stage 0, with a linear correction and no hold range. The loop bench with `--cells bench/behavioural` (tt, band 16, VCTRL 1.25 V) now stops at its first open run, because the stand-in ring drifts 165 ppm between the windows from 14 to 31 ns after its uic start, against the bench's 20 ppm. They must be refitted to the measured correction curve before they serve a split run.

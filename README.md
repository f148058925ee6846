# Apprel

Apprel is an integer-N clock multiplier IP for IHP SG13G2. It multiplies a 100 MHz reference by N = 24 to 32
and gives the 2.4 to 3.2 GHz clock of a full-rate serializer. The oscillator is a four-stage npn13G2 CML ring.
Once per reference cycle a narrow CML pulse, derived from the reference edge, steers part of stage 0's tail
currents and pulls the ring's edge back into place, so the ring's accumulated jitter is cleared every 10 ns.
A tri-state PFD, an sg13_hv charge pump and a passive filter hold the ring's frequency between realignment
events, and 32 switched-load bands give coarse tuning. A CML 4/5 prescaler and a TSPC pulse-swallow counter
divide by N = 4P + S. The HBT blocks, the pump and its filter run from VCC = 2.5 V, the CMOS from VDD = 1.2 V.

```
 ref_in ─► ref_buf ─► rl_pulsegen ──── rl ────────────► ring_vco ◄─ vco_vi ◄─ vctrl ◄─ lpf
                        │ ctr   │ clr                    │ ph0 ph1 ph3               ▲
                        ▼       ▼                        │                          cp ◄─ up, dn ─┐
                  ring_buf ─► cml_dff (replica)          ├► ring_buf ─► cml_dff ◄─┐                │
                                 │                       ├► ring_buf ─► presc45 ──┼► swallow_cnt   │
                             cml2cmos ── ref_pfd ─► pfd  └► ring_buf ─► out_buf ─► clk_out         │
                                                    ▲                              │                │
                                 cml2cmos ◄─ cml_dff ┘ fb_pfd          tc ─► cmos2cml ─► cml_dff    │
                                                     pfd ──────────────────────────────────────────┘
 bias: bandgap-referenced currents for every block    level_up: band and strength bits to VCC
 vctrl_mon: ladder and comparator for the SAR read of VCTRL
```

## Results

Every figure below comes from a schematic simulation in ngspice with the kit's models, junction areas and
estimated wire loads, at the typical corner (tt, 1.2 V and 2.5 V, 27 C), unless the row says otherwise. No
figure comes from an extracted layout, and no loop model exists yet. The loop figures are from the loop
bench as `signoff run` ran it on a clean clone before this revision was submitted.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Closed loop on transistors locks, N = 28 | not locked: phase error 107 ps at the start, 850 ps at cycle 14, 291 ps at cycle 40 | locked | `loop` bench at tt |
| Reference spur | -36.2 dBc, read from the unlocked loop, so not a valid figure | at most -33 dBc | `loop` bench at tt |
| Power, both supplies, output buffer included | 38.1 mW | at most 45 mW | `loop` bench at tt |
| CPU time of the 40-cycle closed transistor run | 2509 s, on a machine shared with the slow and fast runs | | `loop` bench log at tt |
| Divider count, every N from 24 to 32 | exact at tt, slow and fast | exact | `divider` bench, every corner |
| Ring tuning span, all bands, VCTRL 0.8 to 1.7 V | 1.62 to 5.10 GHz | covers 2.4 to 3.2 GHz | `python3 -m bench.ring` at tt |
| The same at slow and at fast | 1.29 to 3.99 GHz, 2.08 to 6.52 GHz | covers 2.4 to 3.2 GHz | `bench.ring`, slow and fast |
| KVCO, band 16 at 1.25 V | 0.64 GHz/V | | `bench.ring` at tt |

The loop does not lock yet. Every comparison takes about 31 fC out of VCTRL, where the detector and pump
on their own testbench give +4 fC for the same phase error, so VCTRL falls by 25 mV in the first cycles, the
ring slips past what realignment can hold, and the pump then pulls it back over hundreds of cycles. The
design note on the pump charge in the loop gives the data. The 40-cycle transistor run takes longer than
the 30 minutes a corner that the specification allows, so the split run must come with the corners.

The plots are the lock transient of that run (`doc/lock_transient.png`) and the ring's tuning curves
(`doc/tuning_curves.png`). The datasheet is `doc/datasheet.md`. The specification's rows that are not built
or not met are listed in `signoff/pending`, which CI prints.

## Running

Sign-off uses `signoff`, the sign-off command installed on this machine, which the project needs but does not
contain. Only a run whose last line is SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, because
the rows in `signoff/pending` are still open.

On a fresh machine with the kit, ngspice, xschem and signoff installed, these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | netlists every block and runs the closed loop at the typical corner, with its lock transient plot |
| `make check` | netlists every block, runs the tests of the measurement code and the whole `signoff run` |

`.ci/run` calls `make check` and then prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one xschem schematic per block, and `pll_top.spice`, which connects them with estimated wire loads |
| `bench/blocks/` | block testbenches (plain ngspice decks) |
| `bench/` | the loop bench, the ring and divider benches, and the measurement code |
| `bench/behavioural/` | behavioural stand-ins used to debug the loop bench before the transistors |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | design review, design notes and plots |

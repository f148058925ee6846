# Apprel

Apprel is an integer-N clock multiplier IP for IHP SG13G2. It multiplies a 100 MHz reference by N = 24 to 32
and gives the 2.4 to 3.2 GHz clock of a full-rate serializer. The oscillator is a four-stage npn13G2 CML ring.
Once per reference cycle a narrow CML pulse, derived from the reference edge, steers a strength-weighted
tail current into one output of stage 0 and pulls the ring's rising edge back into place, so the ring's
accumulated jitter is cleared every 10 ns. The injection has one sign, so the ring has one stable phase a
period and cannot settle with the wrong polarity.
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
figure comes from an extracted layout, and no loop model exists yet. The loop figures come from
`python3 -m bench.loop --corner tt --cycles 40 --step 100 --band 13 --vctrl 1.2791`, the loop bench that
`signoff run` also runs, on the netlists of this revision.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Closed loop on transistors locks, N = 28, from a +100 ps step | locked: error 97 ps at the start, -18.0 ps after 40 cycles, within 0.3 ps over the last ten | locked | `loop` bench at tt |
| The same from a -100 ps step | locked: -15.8 ps after 40 cycles | locked | `loop` bench at tt, `--step -100` |
| Reference spur | -45.8 dBc, from the last 16 cycles, before the pump has settled the static offset | at most -33 dBc | `loop` bench at tt |
| Power, both supplies, output buffer included | 38.4 mW | at most 45 mW | `loop` bench at tt |
| CPU time of the 40-cycle closed transistor run | 1711 s, and 2289 s for the whole bench with its preset runs | 30 minutes a corner | `loop` bench log at tt |
| Divider count, every N from 24 to 32 | exact at tt, slow and fast | exact | `divider` bench, every corner |
| Ring tuning span, all bands, VCTRL 0.8 to 1.7 V | 1.54 to 4.74 GHz | covers 2.4 to 3.2 GHz | `python3 -m bench.ring` at tt |
| The same at slow and at fast | 1.23 to 3.69 GHz, 1.94 to 6.15 GHz | covers 2.4 to 3.2 GHz | `python3 -m bench.ring`, slow and fast |
| Realignment beta at code 8, N = 24, 28, 32 | 0.17, 0.20, 0.21 | | `bench.ring.beta` at tt |

The loop locks at the typical corner from steps of both signs. Realignment and the pump's proportional
path together remove the step within ten cycles, and the error then rests 16 to 18 ps from the detector's
null, where the ring sits on realignment's stable point. The pump still moves about 0.4 fC a cycle toward
the detector's null, so C1 is not settled after 40 cycles and the spur is not the settled spur. At the slow
corner the bias block does not start in its settling run, and at the fast corner the ring still drifts
after a restart, so neither reaches its closed run. The whole bench takes 38 minutes of CPU at the typical
corner, over the 30 minutes a corner that the specification allows, and a run that lets C1 settle would
take hundreds of cycles more, so the split run must come with the corners. The design notes on one-polarity realignment, on
starting the transistor loop and on the pump charge in the loop give the data.

The plots are the lock transient of the +100 ps run (`doc/lock_transient.png`) and the ring's tuning curves
at the typical corner (`doc/tuning_curves.png`). The datasheet is `doc/datasheet.md`. The specification's
rows that are not built or not met are listed in `signoff/pending`, which CI prints.

## Running

Sign-off uses `signoff`, the sign-off command installed on this machine, which the project needs but does not
contain. Only a run whose last line is SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, because
the rows in `signoff/pending` are still open.

On a fresh machine with the kit and signoff installed, these two commands do all the set-up (`.ci/run` installs
ngspice and xschem from Debian's packages where they are missing):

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

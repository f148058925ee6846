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

Every figure comes from ngspice on the schematic netlists, with the kit's models, junction areas and
estimated wire loads, or from the sampled loop model fitted to such simulations at that corner, as its row
says. No figure comes from an extracted layout. Each row names the bench that made it. A bench name means
`signoff sim signoff/apprel.toml BENCH --corner C`, or the same bench run by `python3 -m` with the corner
named, on the netlists of this revision unless the row says otherwise.

| Figure | tt | slow | fast | Limit | Run, source |
|---|---|---|---|---|---|
| Closed loop on transistors locks, N = 28, code 8 | not locked: ten transistor cycles at -33.5 ps, span 0.8 ps, N every cycle | not locked: the last eight cycles move more than 2 ps | locked at -4.1 ps, span 0.6 ps | locked, mean within 25 ps | `loop` (split run), schematic |
| Reference spur, last 8 of 10 transistor cycles | -48.3 dBc | no figure | -39.2 dBc | at most -33 dBc | `loop`, schematic |
| Settled charge, last 10 cycles of the settling run, as on-time | -0.23 ps | | | -2 to +2 ps (tt) | `loop`, schematic with stand-in ring |
| Pump response, first 5 pumped cycles after +100 ps, per nominal | 1.54 | | | 0.5 to 2.5 (tt) | `loop` step run, schematic with stand-in ring |
| Power, both supplies, output buffer included | 38.5 mW | | 46.3 mW | at most 45 mW (tt) | `loop`, schematic |
| CPU time of the whole loop bench | 1650 s | 1581 s | 1705 s | 30 minutes a corner | `loop` log |
| Divider count, every N from 24 to 32 | exact | exact | exact | exact | `divider`, schematic |
| Lowest frequency, slowest band, accepted window | 1.64 GHz | 1.33 GHz | 1.99 GHz | at most 2.4 GHz | `ring`, schematic |
| Highest frequency, fastest band, accepted window | 4.53 GHz | 3.42 GHz | 5.89 GHz | at least 3.2 GHz | `ring`, schematic |
| Least overlap of adjacent bands, accepted window | 4.8 % | 4.2 % | 5.9 % | at least 3 % | `ring`, schematic |
| Jitter-transfer bandwidth after trim, worst N | 5.31 MHz (earlier run) | bench stops | bench stops | 4 to 6 MHz | `model`, model |
| Jitter-transfer peaking | 0.15 dB (earlier run) | bench stops | bench stops | at most 1 dB | `model`, model |
| Integrated jitter, 10 kHz to 50 MHz | 7.71 ps (estimate, earlier run) | bench stops | bench stops | at most 4 ps | `model`, model |
| Temperature ramp, cycles out of lock and band changes | 0 and 0 (earlier run) | bench stops | bench stops | 0 and 0 | `model`, model |
| Realignment skew at the detector, worst case | -28.1 ps | -30.7 ps (earlier sweep, N = 24, code 8) | -19.2 ps (earlier sweep, one case) | -10 to +10 ps | `skew`, schematic |
| Logic bench failures and unknowns after reset | 0 and 0 | | | 0 and 0 | `rtl`, RTL in Icarus around a cycle model |

The loop figures come from `signoff sim signoff/apprel.toml loop --corner C` on this revision. The ring,
divider, logic and skew figures at tt come from the `signoff run` of CI on the revision before it, which
differs only in the loop bench's settling step and the pulse taken for the model. The skew figures marked
earlier come from sweeps of the skew bench before the detector's reset changed, because the skew bench's
settling runs at slow and fast now stop in the feedback converter. The model figures come from an earlier
`python3 -m model --corner tt` on the pulse and detector testbenches of that time. On this revision's
testbenches the model bench stops at every corner, so the model rows are not measured.

The split run brings the loop to a state where the pump's net charge is near zero, with settling runs on the
transistor detector, pump, filter and pulse generator and a ring and divider stand-in fitted at the corner, and
ten reference cycles on transistors alone then start from that state. The loop locks at fast. At tt it holds N
cycles in every reference cycle with the right correction, but it rests 33.5 ps from the detector's null,
beyond the 25 ps that lock allows, because the pump's residue at zero offset grew with the detector's longer
reset. At slow the settling does not converge. The static offset (skew, pump residue and mismatch) is over its
budget at tt and slow, the skew misses its row at every corner because ctr does not track realignment's stable
point, and the earlier jitter estimate is dominated by flicker of vco_vi's mirror, which is common to the four
signal tails. These are listed in `signoff/pending` with their figures. The design notes on the split run,
the loop model, the skew bench, the band window and the pump and detector give the data, and
`doc/crossings.md` the crossing runs.

The plots are the lock transient of the earlier 40-cycle transistor run at tt (`doc/lock_transient.png`; the
split run has no plot yet), the tuning curves at every corner
(`doc/tuning_curves.png`), and the jitter transfer (`doc/jitter_transfer.png`) and phase noise by source, an
estimate (`doc/phase_noise.png`), both from the earlier model run at tt. The datasheet is `doc/datasheet.md`.

## Running

Sign-off uses `signoff`, the sign-off command installed on this machine, which the project needs but does not
contain. Only a run whose last line is SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, because
the rows in `signoff/pending` are still open.

On a fresh machine with the kit and signoff installed, these two commands do all the set-up (`.ci/run` installs
ngspice, xschem and iverilog from Debian's packages where they are missing, and `make setup` installs the
Python packages, cocotb among them):

| Command | What it does |
|---|---|
| `make loop` | netlists every block and runs the closed loop at the typical corner, with its lock transient plot |
| `make check` | netlists every block, runs the tests of the measurement code and the whole `signoff run` |

`.ci/run` calls `make check` and then prints `signoff/pending`. `make crossings` runs the block testbenches at
the crossing corners, outside CI, and writes `runs/crossings/results.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one xschem schematic per block, and `pll_top.spice`, which connects them with estimated wire loads |
| `bench/blocks/` | block testbenches (plain ngspice decks) |
| `bench/` | the loop, ring, skew and divider benches, the crossing runs and the measurement code |
| `bench/logic/` | the cocotb bench of the control logic, its cycle model of the analog top and the reset test |
| `rtl/` | the control logic in SystemVerilog |
| `model/` | the sampled loop model, its bench and its fitted parameters |
| `bench/behavioural/` | behavioural stand-ins used to debug the loop bench before the transistors |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | design review, design notes and plots |

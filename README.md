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
| Closed loop on transistors, ten cycles after the split run's settling, N = 28 | not locked: -9.4 to -13.5 ps, span 4.04 ps, N every cycle, right sign; locked with the ten-cycle trigger (-7.9 ps, span 0.89 ps) | not locked: -29.2 ps, span 1.45 ps, beyond 25 ps | locked: +9.6 ps | locked, mean within 25 ps, settled within 2 ps | tt not locked: `signoff sim signoff/apprel.toml loop --corner tt` on the previous revision; the rest: `loop` in CI with the ten-cycle trigger; schematic |
| Reference spur, last 8 of 10 transistor cycles | -45.2 dBc (unlocked cycles); -46.8 dBc with the ten-cycle trigger | -36.3 dBc | -59.1 dBc | at most -33 dBc | as above, schematic |
| Settled charge, last settling run, as on-time | +1.73 ps | | | -2 to +2 ps (tt) | as above, schematic with stand-in ring |
| Pump response, first 5 pumped cycles after the step, per nominal | 1.55 | | | 0.5 to 2.5 (tt) | as above, step run, schematic with stand-in ring |
| Model against transistors, 5-cycle phase step | 17.3 % | 7.0 % | 45.1 % | at most 20 % | as above, schematic and model |
| Power, both supplies, output buffer included | 39.87 mW | | | at most 45 mW (tt) | as above, schematic |
| Divider count, every N from 24 to 32 | exact | exact | exact | exact | `divider`, schematic |
| Lowest frequency, slowest band, accepted window | 1.64 GHz | 1.33 GHz | 1.98 GHz | at most 2.4 GHz | `ring`, schematic |
| Highest frequency, fastest band, accepted window | 4.53 GHz | 3.42 GHz | 5.89 GHz | at least 3.2 GHz | `ring`, schematic |
| Least overlap of adjacent bands, accepted window | 4.8 % | 4.2 % | 5.9 % | at least 3 % | `ring`, schematic |
| Jitter-transfer bandwidth after trim, worst N | 4.31 MHz | 5.42 MHz | 5.44 MHz | 4 to 6 MHz | `model`, model |
| Jitter-transfer peaking | 0.09 dB | 0.05 dB | 0.10 dB | at most 1 dB | `model`, model |
| Integrated jitter, 10 kHz to 50 MHz | 7.55 ps | 7.53 ps | 6.56 ps | at most 4 ps | `model`, model (estimate) |
| Temperature ramp, cycles out of lock | 0 | 727255 (N = 32, 125 to -40 C) | 0 | 0 | `model`, model |
| Temperature ramp, band changes | 0 | 1 | 0 | 0 | `model`, model |
| Realignment skew at the detector, nominal, worst of N = 24, 32 and codes 5, 15 | -2.93 ps | +6.25 ps | +6.88 ps | -10 to +10 ps | `skew`, schematic |
| Realignment skew, 30 mismatch samples at N = 28, code 8 | mean -2.7 ps, 3 sigma from -31.1 to +25.7 ps | | | mean and 3 sigma within -10 to +10 ps | `skew`, schematic |
| Logic bench failures and unknowns after reset | 0 and 0 | | | 0 and 0 | `rtl`, RTL in Icarus around a cycle model |

Every figure in the table comes from the `signoff run` of CI on a clean clone, of this revision's previous
revision or, for the loop, of the revision that made the transistor cycles again whenever the first ten
failed the lock test (the ten-cycle trigger). The unlocked tt figures (errors and spur of the first
transistor run) come from `signoff sim signoff/apprel.toml loop --corner tt` on the previous revision,
outside CI, and that revision's CI gave the same verdicts (not locked at tt, the other loop rows met); its
log on record does not print the values. With that trigger tt locked in CI, but the loop bench took
77 minutes at tt, the model bench at fast ran past its 40 minutes beside it and the spec group took 87
minutes. This revision therefore keeps the earlier trigger (the last eight cycles moving by more than 2 ps)
and the loop bench's 50 minutes, with which the previous revision's CI met every row but the pending ones in
83 minutes, and tt is listed unlocked until the loop bench is cheaper. By the bench's logic the two triggers
make the same runs at slow and fast (the slow cycles are made again under both, and the fast ones under
neither) and the same settling and phase-step runs at tt. The split run brings the loop to a state where the pump's net charge is near zero, with
settling runs on the transistor detector, pump, filter and pulse generator and a ring and divider stand-in
fitted at the corner, and ten reference cycles on transistors alone then start from that state. The
transistor ring runs 17 to 29 ppm faster between pulses than the stand-in at the same VCTRL, so the
transistor cycles can drift to another rest point, and the bench then makes them again with VCTRL moved.
At slow the pump's residue at zero offset (0.48 fC) sets a rest point near -30 ps, beyond the lock test,
and the settling runs at fast cost 700 to 970 s of CPU each. The jitter estimate is dominated by the noise
of vco_vi's mirror chain, common to the tails, and at slow one temperature ramp needs a band change.
The jitter estimate counts that noise on the signal tails alone, and with the cross-coupled tails counted
it is 8.90 ps at tt (a screen on this revision's netlist). Three attempts each on the jitter, the slow ramp, the sampled skew and the static offset are recorded in
the design notes, with their figures. These are listed in `signoff/pending` with their figures. The design notes on the split run, the
loop model, the skew bench, the band window and the pump and detector give the data, and `doc/crossings.md`
the crossing runs.

The plots are the lock transient of the split run at tt (`doc/lock_transient.png`, the settling runs and
the ten transistor cycles of the CI run of an earlier revision, whose bench did not yet remake drifting
cycles, drawn by `tools/plot_lock.py` from the bench's log), the tuning curves at every corner
(`doc/tuning_curves.png`), and the jitter transfer (`doc/jitter_transfer.png`) and phase noise by source, an
estimate (`doc/phase_noise.png`), both from the model bench at tt on this revision's netlists with the trim
fitted over the three corners. The datasheet is `doc/datasheet.md`.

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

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
says. The logic's flow figures come from its routed layout, with the flow's own extraction. No figure comes
from an extracted layout of the analog blocks, which are not drawn yet. Every figure in the
table comes from the timed `.ci/run` on a clean clone of revision c3ee1ed, whose netlists, benches, model
and logic are this revision's (86 minutes, SIGNOFF OPEN, recorded in `doc/notes/ci-time.md`). The loop's
figures came out of a `signoff sim signoff/apprel.toml loop --corner tt,slow,fast` run before it as well.

| Figure | tt | slow | fast | Limit | Run, source |
|---|---|---|---|---|---|
| Closed loop on transistors, ten cycles after the split run's settling, N = 28 | not locked: mean -7.6 ps, charge +8.07 ps of on-time a cycle | not locked: mean -29.3 ps, charge +7.93 ps a cycle | not locked: mean +7.6 ps, charge +3.45 ps a cycle | N ring cycles between reference edges, steady within 2 ps, mean within 25 ps, charge within 2 ps | `loop`, schematic |
| Reference spur, last 8 of the 10 transistor cycles | -46.92 dBc | -36.29 dBc | -69.89 dBc | at most -33 dBc | `loop`, schematic |
| Settled charge, the 10 transistor cycles, as on-time a cycle | +8.07 ps | +7.93 ps | +3.45 ps | -2 to +2 ps (tt) | `loop`, schematic |
| Pump response, charge regressed on the error less the settled error, steps of both signs, per nominal | 1.154 | 0.955 | 1.414 | 0.5 to 2.5 (tt) | `loop`, step runs, schematic with the ring stand-in |
| Net pump charge a cycle over a beat, feedback 1 % fast, drawn from VCTRL | 73.18 fC | 52.74 fC | 90.54 fC | at least 0 | `detector`, schematic |
| Net pump charge a cycle over a beat, feedback 1 % slow, into VCTRL | 75.44 fC | 55.88 fC | 90.86 fC | at least 0 | `detector`, schematic |
| Model against transistors, 5-cycle phase step, of the step | 11.0 % | 4.9 % | 44.0 % | at most 20 % | `loop`, schematic and model |
| Power, both supplies, output buffer included | 39.87 mW | 33.00 mW | 47.98 mW | at most 45 mW (tt) | `loop`, schematic |
| Divider count, every N from 24 to 32 | exact | exact | exact | exact | `divider`, schematic |
| Lowest frequency, slowest band, accepted window | 1.64 GHz | 1.33 GHz | 1.98 GHz | at most 2.4 GHz | `ring`, schematic |
| Highest frequency, fastest band, accepted window | 4.53 GHz | 3.42 GHz | 5.89 GHz | at least 3.2 GHz | `ring`, schematic |
| Least overlap of adjacent bands, accepted window | 4.8 % | 4.2 % | 5.9 % | at least 3 % | `ring`, schematic |
| Jitter-transfer bandwidth after trim, worst of N = 24, 28 and 32 | 5.51 MHz | 5.50 MHz | 5.58 MHz | 4 to 6 MHz | `model`, model |
| Jitter-transfer peaking | 0.06 dB | 0.05 dB | 0.11 dB | at most 1 dB | `model`, model |
| Integrated jitter, 10 kHz to 50 MHz, N = 24 | 8.26 ps | 7.08 ps | 10.19 ps | at most 4 ps | `jitter`, model (estimate) |
| Temperature ramp from the window edge, worst N, cycles out of lock | 876797 | 1825571 | 170206 | 0 | `ramp`, model |
| Temperature ramp, band changes | 2 | 2 | 1 | 0 | `ramp`, model |
| Realignment skew at the detector, nominal, worst of N = 24, 32 and the ends of the trimmed codes | -3.01 ps | no value (-4.35 ps printed after a repeated run) | +3.63 ps | -10 to +10 ps | `skew`, schematic |
| Realignment skew, 30 mismatch samples at N = 24, code 10 | mean -4.46 ps, 3 sigma from -32.8 to +23.9 ps of the 30 printed values; samples 2, 20 and 26 repeat a settling run, so signoff takes no value | | | mean and 3 sigma within -10 to +10 ps | `skew`, schematic |
| Logic bench failures and unknowns after reset | 0 and 0 | | | 0 and 0 | `rtl`, RTL in Icarus around the model |
| Routed logic, worst slack over the slow and fast libraries with a 5 % derate | setup 0.991 ns, hold 0.106 ns | | | at least 0 | `flow`, routed layout |
| Routed logic, route violations and power at 100 MHz | 0, 2.81 mW | | | 0 violations | `flow`, routed layout |

What misses is listed in `signoff/pending` with its figures, and each design failure has its note in
`doc/notes/`. The lock test counts ring cycles between reference edges and needs the ten transistor cycles'
net pump charge within 2 ps of on-time, beside an error steady within 2 ps with its mean within 25 ps. At tt
the transistor cycles still draw 0.16 fC a cycle at a mean of -7.6 ps (loop bench, schematic), so the loop is still creeping and is not
locked, and at slow the pump's residue holds it near -29 ps. The jitter estimate is dominated by the noise
of vco_vi and the ring's mirror diodes, common to the four tails. Ramped from the edge of the accepted window
that drift pushes against, the worst N loses lock at every corner, because the settled VCTRL moves 0.34 to
0.57 V over temperature at tt and slow (ramp bench, model) against the 0.25 V the plan allows. The sampled skew is carried by the two cml2cmos
converters in the detector paths (9.38 ps sigma in the 200-seed path Monte Carlo at tt, `make detector-paths` on the schematic, against
1.76 ps for the buffers and flops). Three attempts each on the jitter, the slow ramp, the sampled skew and the static offset
are recorded in the design notes.

The plots are the lock transient of the split run at tt (`doc/lock_transient.png`, drawn by
`tools/plot_lock.py` from the loop bench's log), the tuning curves at every corner
(`doc/tuning_curves.png`, ring bench of an earlier revision on the same ring netlist), the jitter transfer
(`doc/jitter_transfer.png`, model at tt with the trim's reset values), the phase noise by source, an
estimate (`doc/phase_noise.png`, from an earlier revision's model bench, before the cross-coupled tails were
counted), and the routed control logic (`doc/logic_layout.png`). The datasheet is `doc/datasheet.md`.

## Running

Sign-off uses `signoff`, the sign-off command installed on this machine, which the project needs but does not
contain. Only a run whose last line is SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, because
the rows in `signoff/pending` are still open. The flow bench needs OpenROAD, Yosys and the OpenROAD flow
scripts (`$FLOW_HOME`), which the machine image carries.

On a fresh machine with the kit and signoff installed, `make loop` and `make test` each do all the set-up
they need (`.ci/run` installs ngspice, xschem and iverilog from Debian's packages where they are missing, and
`make setup` installs the Python packages, cocotb among them):

| Command | What it does |
|---|---|
| `make setup` | installs the Python packages and xschem's user folder |
| `make netlists` | netlists every block from its schematic into `build/` |
| `make test` | runs the tests of the measurement code, the model and the logic's helpers |
| `make loop` | the closed loop at the typical corner, with its lock transient plot in `runs/loop/tt` |
| `make check` | `make test`, then the whole `signoff run` |

The model, jitter and ramp benches simulate several block steps in common: the realignment pulse, the
filter, the detector and pump, the tuning table, the free ring and beta at a code. Each such step is kept in
`build/steps/` under a key made of its arguments, the netlists without their comments, the corner's header,
the kit's models, the ngspice version and the source of the code that computes it. The first bench at a
corner to need a step simulates it while holding the key's lock, and the others wait for it and read the
result. A bench's log says which steps it read and how much CPU they took where they were simulated, and its
own CPU counts only what it simulated. An entry that can't be read stops the bench; remove it, or run
`make clean`, which empties the store with the rest of `build/`.

`.ci/run` calls `make check` and then prints `signoff/pending`. Longer runs stay outside CI, and their
results are recorded in `doc/`:

| Command | What it does |
|---|---|
| `make fits` | the model's full fits at the three corners, committed in `model/fitted/` |
| `make trim` | the trim's reset values over the three fits, in `model/fitted/trim.json` |
| `make jitter-sweep` | the jitter estimate at N = 24, 28 and 32 at every corner |
| `make skew-sweep` | the skew at every N and trimmed code at tt (`doc/skew_sweep.md`) |
| `make detector-paths` | the 200-seed Monte Carlo of the two detector paths (`doc/detector_paths_mc.md`) |
| `make flow` | the control logic through the kit's stock OpenROAD flow, with `doc/logic_layout.png` |
| `make crossings` | the block testbenches at the crossing corners (`doc/crossings.md`) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one xschem schematic per block, and `pll_top.spice`, which connects them with estimated wire loads |
| `bench/blocks/` | block testbenches (plain ngspice decks) |
| `bench/` | the loop, ring, skew, detector, divider and flow benches, the detector-path Monte Carlo, the crossing runs and the measurement code |
| `bench/logic/` | the cocotb bench of the control logic around the model's plant, the monitor testbench and the reset test |
| `rtl/` | the control logic in SystemVerilog |
| `flow/` | settings, constraints, timing script and layout picture script of the logic's stock flow |
| `model/` | the sampled loop model, its model, jitter and ramp benches and its fitted parameters |
| `bench/behavioural/` | behavioural stand-ins used to debug the loop bench before the transistors |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | design review, design notes and plots |

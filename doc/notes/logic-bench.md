# Control logic testbench

The logic is checked by a cocotb testbench on Icarus that closes its loops around a cycle model of the analog top (bench/logic/plant.py), and by a plain Icarus testbench for reset. `python3 -m bench.logic.run` runs both and prints `reset_unknowns` and `failures`, which signoff reads as `rtl.reset_unknowns` and `rtl.failures` (bench `rtl`).

## Plant

The model takes one step per reference cycle, on the falling edge, from the outputs that the logic set on the rising edge.

- The ring runs at the corner's tuning curve for the band in use, interpolated linearly in VCTRL and extended along the end segments beyond them. The divider ratio comes from the logic's own p and s outputs.
- The feedback edge's offset from the reference grows by N / f - 10 ns each cycle, is limited to 0.9 of a reference period as a saturated PFD, and is reduced by beta of the strength code in use.
- The pump delivers 20 uA for the offset into C2. C2 then shares its charge with C1 through R1 exactly over the cycle (12 kOhm, 60 pF, 1.5 pF). VCTRL is limited to 0.2 to 2.3 V. Preset sets VCTRL and C1 to 1.25 V, or to 0 V when the monitor is off, since the preset level comes from the monitor's ladder.
- With the reference stopped, the pump sinks its full current every 10 ns and pe_big stays clear.
- pe_big is set for offsets beyond 150 ps.
- cmp compares VCTRL with 0.65 V + 40 mV x code. After a code change the comparator still sees the previous tap for 18 cycles, the slowest tap settling at typical.

The tuning curves and the strength table are read from model/fitted/CORNER.json when the model has written it, and otherwise from tests/cases/logic_CORNER.json. A missing or malformed file fails the case. The files under tests/cases hold the `python3 -m bench.ring` curves of the schematic at each corner (bands 0, 4, 8 to 28 and 31, the others interpolated in log frequency) and a strength table from 0.08 to 0.40 over codes 1 to 15, which stands until the model fits one.

## Cases

Every case checks its own sequence timing from the recorded outputs: 2048 cycles of bias before preset, 64 cycles of every preset, the pump's settling time with preset still on, no monitor code change inside a 512-cycle run, the monitor on whenever preset is, no preset with realignment on, and no band change in service. A case that locks also checks that the ring runs within 0.3 % of N x fref with the phase offset inside the lock window, that the chosen band settles inside the centre window and at most 40 mV further from 1.25 V than the best band, and that rs follows the trim law. The trim registers are written with a = 8, b = +1/8 and c = -1/4 code before each start, so that all three terms are exercised.

| Case | What it does | Checks |
|---|---|---|
| lock_CORNER_N | tt, slow and fast, N = 24, 28 and 32 | lock, band, rs, sequence |
| band_boundary | tt, N = 28, ring scaled by 0.9895 so that N x fref falls halfway between two bands | lock on a band beside the centre |
| calibration_fails | slow, N = 32, ring at 0.8 of the schematic, where no band reaches 3.2 GHz | cal_fail, pump off, lock never set |
| reference_lost | lock at tt, reference stopped for about 420 ns, then restarted | lock cleared and ref_lost set within 12 feedback cycles of the last reference edge, lock again with the band held |
| loss_on_phase_error | pe_big forced in 3, then 4, cycles out of 64 | lock kept, then cleared, then regained in the same band |
| loss_on_vctrl | ring slowed by 0.05 % every 5 cycles with pe_big held clear | lock cleared 64 to 184 cycles after VCTRL passes 1.81 V, band held |
| ratio_illegal | N = 0, 23, 33, then 31, then a write of 24 while running | start refused with cfg_error, then lock at 31, N kept |
| reset_in_search | reset during the search | outputs cleared at once, registers at reset values, a new start locks |
| start_cleared | start cleared in the search and again in lock | idle within 2 cycles, a new start locks each time |

## Results

`signoff sim signoff/apprel.toml rtl --corner tt` gives `rtl.failures = 0` and `rtl.reset_unknowns = 0` on Icarus 13. The whole bench takes about 40 s of CPU. Every case ran on the model's fitted files of this revision (model/fitted/tt.json, slow.json and fast.json). The search chose the band nearest the centre in every lock case. With the reference stopped, lock was cleared 107 ns after the last reference edge (10.7 feedback cycles, two of them in the synchroniser), and lock returned 1012 cycles after the reference came back. With the ring drifting slow, lock was cleared 85 cycles after VCTRL passed 1.81 V, since the upper tap is read every other monitor compare.

| Corner | N | Band | VCTRL at lock (model) | rs | Cycles from start to lock |
|---|---|---|---|---|---|
| tt | 24 | 18 | 1.277 V | 11 | 7366 |
| tt | 28 | 13 | 1.277 V | 10 | 7366 |
| tt | 32 | 9 | 1.283 V | 8 | 7366 |
| slow | 24 | 10 | 1.258 V | 10 | 7366 |
| slow | 28 | 5 | 1.213 V | 9 | 7366 |
| slow | 32 | 1 | 1.231 V | 7 | 7366 |
| fast | 24 | 25 | 1.195 V | 12 | 7366 |
| fast | 28 | 20 | 1.247 V | 11 | 7366 |
| fast | 32 | 16 | 1.301 V | 9 | 7366 |

These figures come from the cycle model with the schematic's tuning curves, not from a transistor run. The planted fault tests/faults/search_inverted.patch, which inverts the search decision, makes 16 of the 17 cases fail (all but calibration_fails). A MONITOR_WAIT of 16 cycles makes the search read stale taps and fail calibration, and a flop left out of reset is counted by the reset test.

## What failed

- Every search preset after the first lasted 63 cycles. STEP_PRESET raised preset on its own first cycle and counted 64 from there. The sequence check found it in every case. preset and the next band are now set on the transition into STEP_PRESET, and the preset lasts 64 cycles.
- lock_fast_24 failed on the loop model's fit at fast: 300 cycles after lock the plant's ring ran at 2.4075 GHz, 0.3 % from 2.40 GHz, which is the case's bound. The case programs a = 8, b = 0.125 and c = -0.25 codes, which gives code 12 at fast, where the fit's beta is 0.44. The sequencer enabled realignment at the trimmed code as soon as the final preset ended, with the ring still 1 % fast. Realignment removes beta of each cycle's error, so a ring that drifts d a cycle sits (1 - beta) / beta x d from the null. The pump sees only that, and its path closed on N x fref with a time constant of about 600 cycles, while the phase error (95 ps after 100 cycles) stayed inside the 150 ps lock window and lock was set 260 cycles after the preset. The sequencer now runs the pump alone for 512 cycles (ACQUIRE) before it enables realignment, as the architecture's conventional mode intends. In the plant the ring then reaches 2.4000 GHz within 300 cycles and the case passes. The case itself is unchanged. The trim that the sequencer uses is held to codes 5 to 15 (see the note on the skew bench), and the fitted coefficients stay well inside that range.

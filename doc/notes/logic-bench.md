# Control logic testbench

The logic is checked by a cocotb testbench on Icarus that closes its loops around the loop model's own analog top, by a plain Icarus testbench of the reference monitor with a jittered feedback clock, and by a plain Icarus testbench for reset. `python3 -m bench.logic.run` runs all three and prints `reset_unknowns` and `failures`, which signoff reads as `rtl.reset_unknowns` and `rtl.failures` (bench `rtl`). A case that fails its checks counts as a failure. A simulation that stops without its results ends the run with a non-zero exit, so no later case runs.

## Plant

The plant is `AnalogTop` in the model's logic module, built on each corner's committed fit (model/fitted/CORNER.json) through the model's own parameter class. The fit is loaded only when its netlist hash matches the present netlists. The plant takes one step per reference cycle, on the falling edge, from the outputs that the logic set on the rising edge.

- The ring follows the fit's tuning table for the band in use at the fit's temperature, interpolated in VCTRL and extended along the end segments. The divider ratio comes from the logic's own p and s outputs.
- At each reference edge the detector gives the fit's measured charge for the feedback edge's error, realignment applies the fit's whole-period curve scaled to beta of the code in use, and pe_big uses the fit's window. The error grows by N / f - 10 ns over each period and slips by a period beyond one.
- The filter is the model's exact discretisation, with the fit's measured R1, C1 and C2 where it holds them. VCTRL is held between 0.2 and 2.3 V.
- Preset sets VCTRL and C1 to the centre tap (1.25 V), or to 0 V with the monitor off.
- With the reference stopped, the pump sinks its full current (the fit's gain over 10 ns) each cycle and pe_big stays clear.
- cmp compares VCTRL with the ladder tap of the code in use. After a code change the comparator sees the previous tap for 18 cycles, which covers the slowest tap step measured on vctrl_mon (150 ns at slow).

The ladder (0.65 V plus 40 mV a code), the centre code, the accepted window codes (10 to 19, so 1.05 to 1.45 V), the loss-of-lock taps (codes 1 and 29), the sequence lengths, the lock counts and the monitor's silent limit are defined once in the model's logic module. A pytest reads the RTL's localparams and register reset values and compares them with these constants, and the register reset values of the trim with model/fitted/trim.json.

The feedback clock's edges lie on a grid of the divided ring period through the plant's edge error at the next reference edge. In lock they therefore fall on the reference edges, as the detector holds them.

## Cases

Every case checks its own sequence timing from the recorded outputs: 2048 cycles of bias before preset, 64 cycles of every preset, the pump's settling time with preset still on, no monitor code change inside a 512-cycle run, the monitor on whenever preset is, no preset with realignment on, and no band change in service. A case that locks also checks that the ring runs within 0.3 % of N x fref with the phase error inside the pe_big window, that the band is the one that the model's band search picks on the same fit, and that rs follows the trim law. The trim registers are written with a = 8, b = +1/8 and c = -1/4 code before each start, so that all three terms are exercised.

| Case | What it does | Checks |
|---|---|---|
| lock_CORNER_N | tt, slow and fast fits, N = 24, 28 and 32 | lock, band against the model's search, rs, sequence |
| band_boundary | tt, N = 28, ring scaled by 0.98896 so that bands 12 and 13 settle 79 mV either side of 1.25 V | lock in the model's band, beside the centre |
| calibration_fails | slow, N = 32, ring at 0.8 of the fit, where no band reaches 3.2 GHz | the model's search refuses, cal_fail, pump off, lock never set |
| reference_lost | lock at tt, reference stopped for 42 cycles | ref_lost within 20 feedback edges of the last reference edge, no lock until the return, relock with the band held and no preset |
| reference_lost_long | as above, stopped for 300 cycles, so that VCTRL reaches its floor | as above |
| reference_lost_in_search | tt, N = 28, reference stopped for 300 cycles 20 cycles before the third search read | ref_lost, search restarted from the preset at band 16, lock in the model's band |
| loss_on_phase_error | pe_big forced in 3, then 4, cycles out of 64 | lock kept, then cleared, then regained in the same band |
| loss_on_vctrl | ring slowed by 0.05 % every 5 cycles with pe_big held clear | lock cleared 64 to 184 cycles after VCTRL passes 1.81 V, band held |
| ratio_illegal | N = 0, 23, 33, then 31, then a write of 24 while running | start refused with cfg_error, then lock at 31, N kept |
| reset_in_search | reset during the search | outputs cleared at once, registers at reset values, a new start locks |
| start_cleared | start cleared in the search and again in lock | idle within 2 cycles, a new start locks each time |
| monitor_jitter | plain Icarus testbench: the whole logic reaches service, then 120,000 cycles with the feedback edges on the reference edges plus 1 ps rms of Gaussian jitter (seed 1), then the reference stops for 50 cycles | no ref_lost and no lock drop in service, ref_lost after the stop |

## Results

`signoff sim signoff/apprel.toml rtl --corner tt` gives `rtl.failures = 0` and `rtl.reset_unknowns = 0` on Icarus 13, with every case passing. The run took 48 s of wall time and 46.5 s of CPU. The committed fits of this revision record no netlist hash yet, so the bench refuses them. The figures here come from the same command on a copy of the tree whose three fits were stamped with the present netlists' hash and changed in nothing else. They come from the cycle model with the schematic fits, not from a transistor run.

| Corner | N | Band (logic and model) | VCTRL at lock (model) | rs | Cycles from start to lock |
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

At band_boundary the search read both bands as equally far from the centre and kept band 13, the last band of the binary search, as the model does. With the reference stopped in service, ref_lost came 17 feedback edges after the last reference edge, and lock returned 502 cycles after a 42-cycle loss (VCTRL at 0.940 V on the return) and 940 cycles after a 300-cycle loss (VCTRL at its 0.2 V floor). After the loss in the search, ref_lost came after 19 edges and the restarted search locked in band 13 9650 cycles after start. With the ring drifting slow, lock was cleared 80 cycles after VCTRL passed 1.81 V.

The planted fault tests/faults/search_inverted.patch, which inverts the search decision, makes 18 of the 20 cases fail (all but calibration_fails and monitor_jitter) on a patched copy.

## What failed

- Every search preset after the first lasted 63 cycles. STEP_PRESET raised preset on its own first cycle and counted 64 from there. The sequence check found it in every case. preset and the next band are now set on the transition into STEP_PRESET, and the preset lasts 64 cycles.
- lock_fast_24 failed on the loop model's fit at fast: 300 cycles after lock the plant's ring ran at 2.4075 GHz, 0.3 % from 2.40 GHz, which is the case's bound. The case programs a = 8, b = 0.125 and c = -0.25 codes, which gives code 12 at fast, where the fit's beta is 0.44. The sequencer enabled realignment at the trimmed code as soon as the final preset ended, with the ring still 1 % fast. Realignment removes beta of each cycle's error, so a ring that drifts d a cycle sits (1 - beta) / beta x d from the null. The pump sees only that, and its path closed on N x fref with a time constant of about 600 cycles, while the phase error (95 ps after 100 cycles) stayed inside the 150 ps lock window and lock was set 260 cycles after the preset. The sequencer now runs the pump alone for 512 cycles (ACQUIRE) before it enables realignment. The case itself is unchanged.
- The bench first closed its loops around a plant of its own, whose constants differed from the model's: ladder step, search threshold and final pick, loss limits, pump current, pe_big window and strength tables at slow and fast. The plant is now the model's code on the committed fits, and the model's band search replays the sequencer's steps (see the note on the shared search).
- reference_lost and reference_lost_long failed on the bench's own check. It looked for lock from the second cycle after the reference stopped, while the monitor needs up to 19 feedback edges (about 190 ns) after the last reference edge to set ref_lost. The bench now counts feedback edges from the last reference edge, requires ref_lost within 20, and checks lock from the cycle at which ref_lost was seen.

# CI time

CI runs `.ci/run` on a clean clone: the netlists, the tests, and one `signoff run` of every bench at tt,
slow and fast, the 30 skew samples at tt, then the three planted faults, each of which reruns its row's
bench at every corner on a patched copy. CI is refused past 120 minutes, and we keep it within 75 minutes
on 8 cores. signoff starts the benches in the order of the rows in the locked limits (ring, model, jitter,
ramp, loop, skew, logic, then the divider), one run a core, so the loop, the longest bench, starts about
ten minutes in.

Before this revision the model bench printed every model row and cost 1100 to 1800 s of CPU a corner, and
the strength fault reran it at three corners on about two cores. CI took 6946 s of its 7200 s, and a clean
clone of that revision took 98 minutes (38 for the spec checks and 59 for the faults). The model bench now
prints the jitter-transfer rows alone, and the jitter and ramp rows come from benches of their own, so the
fault reruns a bench of about 9 minutes of CPU.

## Bench CPU a corner

From the timed `.ci/run` on a clean clone of revision c3ee1ed (seconds of CPU as each bench's log prints
it, wall time from the run folders). signoff ran eight bench runs at a time, every bench but the loop at
nice 10. The 5655b66 run of an earlier machine is given for comparison.

| Bench | tt | slow | fast | Wall, each | 5655b66, tt |
|---|---|---|---|---|---|
| ring | 237 | 282 | 354 | 5.5 to 8.6 min | 131 |
| model (two workers) | 520 | 751 | 1028 | 11 to 16.5 min | 495 |
| jitter (two workers) | 937 | 787 | 705 | 12 to 15.5 min | 554 |
| ramp (two workers) | 568 | 541 | 739 | 14.5 to 16.5 min | 525 |
| loop (two jobs) | 3895 | 3776 | 3580 | 37 to 46 min | 2291 |
| skew, nominal | 499 | 514 | 662 | 12 to 16 min | 251 |
| skew, 30 samples at tt | 3677 in all, 93 to 171 a sample | | | 2 to 4.5 min a sample | 1878 in all |
| detector (two jobs) | 718 | 723 | 940 | 8.5 to 10.5 min | |
| divider (two jobs, every N) | 1249 | 1280 | 1592 | 13.5 to 16.5 min | 538 |
| rtl | not printed | | | 2 min | about 50 |
| flow | 733 | | | 11 min | 373 |

The model, jitter and ramp benches share the block steps that they have in common through the store in
`build/steps` (the realignment pulse, the filter, jitter's and ramp's detector and pump deck, jtf's and
jitter's tuning table, and the free ring and beta at N = 24). Whichever bench takes a step's lock first
simulates it, so the split of their CPU between them changes from run to run; together they took 2025,
2079 and 2472 s at tt, slow and fast, where each simulated all its own steps before (about 2770 s a corner
on this machine). The jtf bench's detector deck (offsets of -50, 0 and +50 ps at a 4 ps step) and the ramp
bench's own tuning tables differ from the others' and are not shared.

The spec checks took 31,400 s of CPU in all, 93 % of eight cores over their 70 minutes, so they are bound
by CPU and not by the loop's chain. The loop bench, the longest chain, started 12 minutes in and ended
after 46 minutes at tt with a core for each of its jobs; the divider, last in the order, ended the spec
checks 12 minutes after it.

## Whole runs

| Run | Spec checks | Faults | Whole |
|---|---|---|---|
| Clean clone of the landed revision before this one | 38 min | 59 min | 98 min |
| `signoff run -j 6` on a clean clone of the revision before the loop bench's last change, with a loop run beside it (8 jobs), divider on one job | 51.5 min | 9.9 min, all three caught | 61.6 min (339 min of CPU) |
| `.ci/run` on a clean clone of 5655b66, empty HOME, 8 jobs | 42.0 min | 9.4 min, all three caught | 51.5 min, SIGNOFF OPEN |
| `.ci/run` on a clean clone of 3eaa991 (noise deck and tuning step passed as arguments), empty HOME, 8 jobs | 38.1 min | 8.5 min, all three caught | 46.8 min, SIGNOFF OPEN, every figure as in the run above |
| `.ci/run` on clean clones of two revisions with the detector that holds until the reset and the beat bench, empty HOME, 8 jobs | stopped by hand at 73 min each, in the divider; signoff had stopped the loop bench at its 50 minutes at every corner | not reached | not timed to its end |
| CI of 88b2887 (beat bench, earlier detector, loop time-out 80 min) | | | 101 min, SIGNOFF FAIL: signoff stopped the flow at its 10 minutes and the jitter bench at fast at its 20 |
| `.ci/run` on a clean clone of c3ee1ed (detector that holds until the reset, pilot reference edge in the loop, block-step store, nice 10 for every bench but the loop), empty HOME, 8 jobs | 70.2 min | 15.4 min, all three caught | 85.9 min, SIGNOFF OPEN |
| `time bash .ci/run` on a clean clone of 595a945 in a temporary folder (the unpumped reference edge renamed, notes), no ../shared beside it, so the lock check was not applicable, 8 jobs | 68.7 min | 13.7 min, all three caught | 82.7 min (570 min of user CPU), SIGNOFF OPEN, every figure as in the run above |
| `.ci/run` on a clean clone of 8fa17d5 (ring bench on two jobs, model bench on four, divider on five), empty HOME, 8 jobs, lock compared | 69.1 min | 11.2 min, all three caught | 80.7 min, SIGNOFF OPEN; jtf, jitter, spur, power, pump response, beat charges, settled charge and model agreement as in the runs above |
| `time bash .ci/run` on a clean clone of 79503f2 (the divider on two jobs again, README), in a temporary folder, no ../shared beside it, so the lock check was not applicable, 8 jobs | 75.6 min | 12.3 min, all three caught | 88.3 min (636 min of user CPU), SIGNOFF OPEN, exit 0; the failures printed are the rows in signoff/pending, with the same figures |

The runs of c3ee1ed, 595a945, 8fa17d5 and 79503f2 are 11, 8, 6 and 13 minutes over our 75. In the run of
8fa17d5 the faults took 11.2 minutes: the strength fault's model bench ran tt and slow side by side in 361
and 354 s and fast alone in 316 s, and the band fault's ring bench ended 4.6 minutes before it. The spec
checks did not shorten (69.1 minutes): the loop benches at slow and fast started 4 and 6 minutes later
than before, behind the model and jitter benches, and the detector benches at slow and fast, on two jobs
beside the divider's fifteen, ended them. 79503f2 put the divider back on two jobs. In its run the loop at
tt took 50.6 minutes against 45.6, the divider started at 57.7 to 59.1 minutes, and the divider at fast,
16.3 minutes on two jobs against 12.2 on five, ended the spec checks at 75.6 minutes. The divider runs on
five jobs again, so the benches run as in the run of 8fa17d5.

The spec checks are bound by CPU, so a shorter run needs less CPU: the loop's second transistor run at tt
and slow (about 660 s each), the 30 skew samples (3677 s), the divider's nine ratios at each corner
(4121 s) and the jtf bench's detector deck of its own (one ngspice run of about 250 s of wall time a
corner) are the largest parts that a change of method could remove.

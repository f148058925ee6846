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

From the timed `.ci/run` on a clean clone of revision 5655b66 (seconds of CPU as each bench's log prints
it, wall time from the run folders). signoff ran eight bench runs at a time.

| Bench | tt | slow | fast | Wall, each | Plan's budget |
|---|---|---|---|---|---|
| ring | 131 | 155 | 201 | 3.5 to 5.7 min | 300 |
| model (two workers) | 495 | 565 | 621 | 8 to 10.5 min | 300 |
| jitter (two workers) | 554 | 605 | 655 | 8 to 9 min | 600 |
| ramp (two workers) | 525 | 488 | 554 | 8 min | 600 |
| loop (two jobs) | 2291 | 2105 | 2354 | 31 to 33 min | 1500 |
| skew, nominal | 251 | 261 | 328 | 5 to 7 min | 720 |
| skew, 30 samples at tt | 1878 in all, at most 93 a sample | | | about 1.5 min a sample | 120 a sample |
| divider (two jobs, every N) | 538 | 547 | 647 | 6.5 to 7 min | 600 |
| rtl | about 50 s | | | 1 min | |
| flow | 373 | | | 5.3 min | |

The model bench stays over the plan's 5 minutes of CPU. Its largest steps are the detector and pump deck
(a 4 ps step, because the 8 ps step stopped at slow) and the three fine sweeps. The loop bench stays over
its 25 minutes, most of it the two transistor runs and the run made again when the first ten cycles still
move. The loop starts about nine minutes in, after ring, model, jitter and ramp, and sets the length of the
spec checks.

## Whole runs

| Run | Spec checks | Faults | Whole |
|---|---|---|---|
| Clean clone of the landed revision before this one | 38 min | 59 min | 98 min |
| `signoff run -j 6` on a clean clone of the revision before the loop bench's last change, with a loop run beside it (8 jobs), divider on one job | 51.5 min | 9.9 min, all three caught | 61.6 min (339 min of CPU) |
| `.ci/run` on a clean clone of 5655b66, empty HOME, 8 jobs | 42.0 min | 9.4 min, all three caught | 51.5 min, SIGNOFF OPEN |
| `.ci/run` on a clean clone of 3eaa991 (noise deck and tuning step passed as arguments), empty HOME, 8 jobs | 38.1 min | 8.5 min, all three caught | 46.8 min, SIGNOFF OPEN, every figure as in the run above |
| `.ci/run` on clean clones of two revisions with the detector that holds until the reset and the beat bench, empty HOME, 8 jobs | stopped by hand at 73 min each, in the divider; signoff had stopped the loop bench at its 50 minutes at every corner | not reached | not timed to its end |

In the last run the spec checks ended with the loop at tt (31 minutes from its start), and the faults
with the strength fault's three model runs, which share about two cores.

In those two runs every bench took 1.6 to 2.3 times the CPU of the 5655b66 run, the benches that hold no
detector included (seconds of CPU at tt, slow and fast: ring 260, 289, 362; model 890, 999, 1069; jitter
991, 1060, 1146; ramp 888, 907, 1040; nominal skew 539, 543, 680; divider 1258 and 1337 at tt and slow),
so this machine gave less per core than the one that timed 5655b66. The beat bench took 795, 835 and
992 s, and the loop bench 3390, 3383 and 3770 s up to its transistor cycles, which then ran past its 50
minutes; it started 15.5 minutes in. The loop's time-out is now 80 minutes, which no whole run has been
timed against. The model, jitter and ramp benches each simulate the detector and pump deck (370 to 510 s
of CPU a corner here) and a tuning table of their own, where a shared result would save more CPU than the
beat bench adds.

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

From a whole `signoff run -j 6` on a clean clone of the revision before the loop bench's last change, with
one more loop run at fast beside it, so 8 jobs in all on 8 cores (seconds of CPU as each bench's log prints
it, wall time from the run folders).

| Bench | tt | slow | fast | Wall, each | Plan's budget |
|---|---|---|---|---|---|
| ring | 148 | 168 | 214 | 4 to 6 min | 300 |
| model (two workers) | 530 | 608 | 646 | 8 to 10 min | 300 |
| jitter (two workers) | 569 | 608 | 659 | 8 to 9 min | 600 |
| ramp (two workers) | 517 | 495 | 580 | 8 min | 600 |
| loop (two jobs, bench of the earlier revision) | 2111 | 2435 | 2592 | 27 to 33 min | 1500 |
| skew, nominal | 305 | 305 | 395 | 6 to 8 min | 720 |
| skew, one sample at tt | 1954 s for 30 (at most 95) | | | about 1.5 min | 120 |
| divider (one job, every N) | not printed | | | 10 to 13 min | 600 |
| rtl | 50 s wall | | | 1 min | |
| flow | 421 | | | 5 min | |

The model bench came to 371 to 465 s of CPU on a machine with two of its benches running, and 530 to 646 s
in the run above, so it stays over the plan's 5 minutes. Its largest steps are the detector and pump deck
and the three fine sweeps. The loop bench on this revision took 2111 to 2351 s at tt, 1881 s at slow and
2111 s at fast in `signoff sim` runs.

## Whole runs

| Run | Spec checks | Faults | Whole |
|---|---|---|---|
| Clean clone of the landed revision before this one | 38 min | 59 min | 98 min |
| `signoff run -j 6` on a clean clone, before the loop bench's last change, with a loop run beside it | 51.5 min | FAULTS_CI1 | WHOLE_CI1 |
| `.ci/run` on a clean clone of this revision | SPEC_CI2 | FAULTS_CI2 | WHOLE_CI2 |

The spec checks end with the divider, which starts last and runs nine ratios at every corner on one job,
and the loop at slow and fast.

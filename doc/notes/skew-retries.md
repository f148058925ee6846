# Repeated runs of the skew bench

The skew bench repeats two kinds of run. A measured or warm run that fails with KLU is run once more with the default solver, and a settling run that stops is run again on a longer supply ramp (5, then 20, then 40 ns). Both repeats used to pass without a word in the bench's log, so a figure could rest on a run that had failed once.

## What failed

Nothing in the bench's output showed a repeat. In the converter attempts of the note on cml2cmos mismatch, the settling run of samples 2 and 14 needed a longer ramp, and that was found only in the run folders.

## Fix

Every repeat now prints a comment line before the next attempt, with ngspice's own message:

    # retried: settling run on a 5 ns ramp failed (ngspice failed in .../settle: ...); repeated on a 20 ns ramp
    # retried: ngspice failed in ...: ...; repeated once with the default solver

When the last attempt fails too, the bench prints the failure on stderr and exits with 1, and a sample then fails. A sample whose parts (stable point, ctr lead, stage delays) hold a value that is not a number also fails, where it used to leave the part out.

## What signoff does with the line

We tried it on a copy of the project in which the first settling run of every case fails on purpose (an unknown subcircuit line in the deck), with the bench cut to N = 24 and code 7 so that the trial was short, and `signoff sim signoff/apprel.toml skew --corner tt --samples 2 -j 1` (run runs/skew/retry). signoff counts every run whose output holds such a line as one that gave no value ("the command of bench skew printed: # retried: ..."), although the bench went on to print its figure and exited with 0. Both rows then read "not measured", realign_skew for both samples and realign_skew_corners at tt. A repeated run therefore fails its row under signoff, which is what the project's rules ask of a check that had to be retried.

In the same trial, seed 2 also stopped on the 20 ns ramp without any fault (time step too small in the feedback converter's second follower, x_c2c_fb.xqgn, at 16.9 ns) and passed on the 40 ns ramp. So the stops in xqgn still occur at typical, and each of them will now fail its row until their cause is removed.

The slow corner meets them on its own. In `signoff sim signoff/apprel.toml skew --corner slow --samples 0 -j 1 --out runs/skew/slow` the settling runs of N = 24 at code 8 and of N = 32 at code 7 stopped in x_c2c_fb.xqgn on the 5 ns ramp, 3.19 and 3.24 ns into the run, and passed on the 20 ns ramp. The bench printed the repeats and the worst case (-4.35 ps), and signoff gave realign_skew_corners no value at slow. That run also showed that the second code retried the ramp that had just failed, because its ramps were the first code's ramp followed by all three. It now tries the first code's ramp and then only the longer ones.

| Run (tt, schematic) | Case | Repeats | signoff |
|---|---|---|---|
| runs/skew/tt, nominal | N = 24 and 32, codes 6 and 7 | none | -2.067 ps, met |
| runs/skew/tt, seeds 1 and 2 | N = 24, code 7, band 18 | none | -10.711 and -16.802 ps |
| runs/skew/retry, nominal and seeds 1 and 2 (fault on purpose) | N = 24, code 7 | 5 ns ramp in each; seed 2 also 20 ns | no value, both rows not measured |
| runs/skew/slow, nominal | N = 24 and 32, codes 7 and 8 | 5 ns ramp at N = 24, code 8 (twice) and N = 32, code 7 | no value at slow |

In the timed CI run of revision c3ee1ed the settling runs of mismatch samples 2, 20 and 26 stopped in x_c2c_fb.xqgn on the 5 ns ramp and passed on a longer one, so realign_skew has no value for those three samples, and the nominal case at fast ran without a repeat (+3.63 ps).

Note that `signoff sim` refuses `--samples 1` ("--samples 0, or 2 or more"), so the smallest trial of a sample takes two.

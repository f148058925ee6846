# Split run of the closed loop

The pump charges C1 (60 pF) with a time constant of several hundred reference cycles, and a transistor
reference cycle costs about a minute of CPU, so the loop bench cannot settle the loop on transistors. It
settles it on a stand-in for the ring and the divider instead, with the detector, pump and filter on
transistors, and then runs ten reference cycles of the whole transistor loop from the settled state.

## Sequence

1. Power-up and snapshot as described in the note on starting the transistor loop.
2. One open run with the pump off (a second one only when the loop's ring is more than 3000 ppm off
   N times 100 MHz). Its ring must agree within 20 ppm over three windows from 14 to 31 ns. It gives the
   loop's own ring frequency at the preset VCTRL and the loop's delays around the first reference edge.
   The preset is the stand-in's settled VCTRL of an earlier run at the corner, so the stand-in's
   frequency at its settled point leans little on the ring bench's gain.
3. The ring bench gives the gain and the correction curve at the same band, VCTRL and strength code.
   With `--jobs 2` this runs alongside steps 1 and 2, and the stand-in is then fitted from both.
4. Runs on the split deck. Two step runs of seven cycles start from the stand-in's operating point for
   a zero error, one with the feedback late (+100 ps by default) and one early (60 ps before the
   expected settled error), alongside each other with `--jobs 2`. Together they give the pump gain
   ratio. Settling runs of eleven cycles follow, each started at the stand-in's operating point for a
   detector error (see below). They stop when the net pump charge over the last ten cycles is within
   1 ps of on-time, or after two runs.
5. The transistor loop restarts from the snapshot with VCTRL and C1 at the settled C1. A pilot reference
   edge, placed for the settled phase error on the restart's first feedback edge (about 6 ns in), is
   compared with the pump disabled. The pump is enabled 1 ns before the next comparison, and ten
   reference cycles follow.
6. A second transistor run of five cycles starts from the same state as the first run of step 5 with the
   reference moved by a phase step, and its errors less those of that first run, cycle by cycle, are
   compared with the model. With `--jobs 2` it runs alongside the first run of step 5. It is left out
   when the corner has no fitted model.

## Settling on the stand-in

The net pump charge of a settling run depends on the detector error at which the stand-in sits. It rises
with the error at about the nominal pump current for early feedback and at about the pump gain ratio of
the step run for late feedback. The first settling run starts at the settled error of an earlier run at
the corner (-12.7 ps at tt, -38 ps at slow, +7 ps at fast), or at zero for another N. The next error is
where the charge against error, from the runs so far, crosses zero: between the nearest runs on either
side once there are such, else through the last two runs, else from the last run at the slope of its side.

The operating point computed for an error misses the error at which the stand-in then settles by up to a
fifth of the error at slow (-99.8 ps asked, -92.1 ps reached). Once two runs are known, the next run's
VCTRL therefore follows the straight line through their VCTRL and error rather than the operating point.

## The split deck

The split deck is `design/pll_top.spice` with the ring, the ring buffers, the output buffer, the
prescaler, the swallow counter, its level converters and both retiming flops replaced by the stand-in in
`bench/behavioural/ring_divider.spice`. The bias block, both level shifters, ref_buf, rl_pulsegen, the
replica buffer and flop, both cml2cmos converters, vco_vi, pfd, cp, lpf, vctrl_mon stay on transistors.
The band and strength bits are those of the run, so a pulse generator that takes the band bits or the
ring's bias lines (isig, icc, which the stand-in holds) finds them. rl_pulsegen is loaded by a copy of
the ring's realignment input (`bench/behavioural/ring_input.spice`: the steering pair, its cascode and
the strength-coded tail), and fb_pfd by 5 fF for the logic's reference monitor, as in the loop.
It restarts from the same power-up snapshot as every transistor run, with the same nodes solved by the
operating point. Its time step is at most 17 ps (see the note on the settling runs' time step).

The stand-in is fitted at each corner as follows.

| Quantity | Source |
|---|---|
| Ring frequency at the open run's VCTRL | The loop's own open run |
| Gain (GHz/V) | Ring bench, 10 mV either side of that VCTRL |
| Correction against the pulse position | Ring bench at the strength code in use, one pulse train with pulses every half sixteenth of a period from -1/16 to 4/16 after the crossing, at 5/16 and at most two sixteenths apart elsewhere (see the note on the lock test and pump gain of the split run) |
| ph0 crossing to retimed feedback, feedback to fb_pfd, ref_in to the pulse centre and to ref_pfd | The loop's own open run |
| Pulse levels and area | rl_p - rl_n in the open run |
| Rise time of fbq (20 to 80 %) | The loop's own open run |
| Supply current of the blocks replaced | Open run less the first settling run |

Because the correction is a table over the whole period, the stand-in has the ring's hold range and its
unstable point. A frequency error beyond the hold range slips through the null, as R33 saw on
transistors, where a linear beta would have settled 0.28 periods away.

The stand-in's operating point for a detector error follows from the loop's delays, which fix the
pulse's position after the ring's crossing, and VCTRL must then make the ring's frequency error per
reference cycle equal to the correction at that position.

Two delays of the split deck differ from the loop's, and the step run measures both. cml2cmos passes the
stand-in's fbq about 11 ps (tt) to 23 ps (slow) sooner than the flop's, so the stand-in's retiming delay
is shortened by the difference and the ph0 crossing to fb_pfd delay is the loop's own. ref_pfd also comes
about 6 ps sooner than in the loop's open run, so the stand-in takes its pulse time, and each run its first
comparison, from the split deck's own ref_in to ref_pfd delay. Otherwise the stand-in reads a pulse
position about 7 ps later than the loop does at the same detector error, and the transistor cycles start
that far from the stand-in's settled position.

## Figures

| Figure | Run |
|---|---|
| offset_drift_ps (settled_charge) | The ten transistor cycles |
| pump_gain_ratio | Cycles 1 to 5 of both step runs, against the error less the last settling run's mean error |
| locked, phase_error_ps, vctrl_drift_mv | The ten transistor cycles |
| spur_dbc | Last eight transistor cycles, read only when their phase error stays within 2 ps |
| power_mw | Last eight transistor cycles |

The bench prints every figure that it measured and exits 0 once every simulation has run. When the last
eight transistor cycles still move, spur_dbc is left out and the log says by how much they move, so only
the spur row fails. A simulation that fails, a measurement that cannot be made or a model comparison
that fails for any reason but a missing fitted file exits 1.

The lock test on the transistor cycles needs a steady phase error (within 2 ps), an error within the
25 ps offset budget, a net filter charge within 2 ps of on-time a cycle, VCTRL within 1 mV, N ring cycles
between every two reference edges, and every realignment pulse on the rising stretch of the ring bench's
correction curve around its stable point, so that each correction has the sign that pulls the ring back.
The bench logs each part with its value.

## Transistor cycles

The transistor ring does not rest where the stand-in rested. In the tt CI run the stand-in settled with
its pulse 41.9 ps after the ring's crossing, and the ten transistor cycles then moved from 40.2 to 45.4 ps
and were still heading for about 51 ps. Between pulses the transistor ring ran 20 ppm slower than the
stand-in at the same VCTRL in the first cycle, and 0 to 16 ppm faster from the second cycle on, still
rising by about 0.5 ppm a cycle. VCTRL also sat 85 uV above C1 from the third cycle on, where the last
settling run had moved from 27 uV below to 39 uV above, because the transistor pump put about 0.06 fC a cycle more into the filter at the same
error. isig, icc and pbias stayed within 50 uV (the same transistor deck made again with them saved). Together these make the transistor ring about 30 ppm
(0.3 ps a reference cycle) faster than the stand-in. The correction curve's slope is only 0.05 to 0.1
between 40 and 70 ps, so 0.3 ps a cycle moves the rest point by 3 to 6 ps, and the ring takes 10 to 20
cycles to get there. The stand-in cannot be fitted that closely from an open run without pulses, and the
pulses and the pump's residue in the whole loop are what it leaves out.

The bench therefore takes the ring's frequency from the transistors themselves. When the phase error of
the first ten transistor cycles still moves more than 2 ps over the last eight, the mean of each of the
last five steps of the pulse position plus the ring bench's correction at that position gives the ring's
excess over N cycles a reference period. The ten cycles are then made again from the same restart and
the same phase error, with VCTRL and C1 moved by the change that brings that excess down to the
correction at the first pulse position (ring-bench gain). The phase-step run starts from the same state
as the second run. The bench logs the transistor ring's frequency between pulses against the stand-in's
at the same VCTRL for every transistor run.

At tt (runs/loop/final_tt, schematic) the first transistor run moved from 42.4 to 48.7 ps with an excess
of 3.02 ps a period against 2.04 ps of correction at 42.4 ps, and the ring between pulses ran 17.5 to
29.1 ppm above the stand-in. The change is -444 uV. The same deck made again by hand at VCTRL and C1
1.294073 V (runs/loop/probe/vfix) gave errors of -11.9, -10.2, -10.0, -10.1, -10.2, -10.3, -10.5, -10.7,
-10.8, -11.0 and -11.2 ps, pulse positions 40.2 to 41.4 ps, 0.56 ps the largest departure from the mean
over the last eight, VCTRL +0.086 mV over the last ten and a spur of -45.2 dBc. The bench's own run of
that revision instead moved the reference by the distance to the rest point it predicted (-29.5 ps
error): the errors ran from -28.9 back to -22.2 ps (0.3 fC a cycle out of the filter at that error), so
the last eight passed the 2 ps test (1.80 ps, spur -42.2 dBc) but the last ten did not (locked 0). The
VCTRL change replaced it and is not yet run inside the bench.

The run made again is triggered only when the last eight cycles move more than 2 ps, which is the
spur's test and not the lock test. In CI the first tt run passes it and is judged, and its ten cycles
(-9.4 to -13.5 ps, span 4.04 ps) fail the lock test by 0.02 ps. We tried the lock test's own window of
ten cycles as the trigger. In
`signoff sim signoff/apprel.toml loop --corner tt` with that trigger (runs/s9/loop_tt) the first run moved
the pulse from 39.5 to 43.7 ps, 2.56 ps a period ahead, and was made again with VCTRL and C1 349 uV
lower, but signoff stopped the bench at its 50 minutes in that run, with three other benches loading
the machine. The same bench on its own (`python3 -m bench.loop --corner tt --jobs 2`, runs/s9/loop_tt_free)
made the same first run, and the run made again locked: errors -10.6, -8.6, -8.1, -7.9, -7.8, -7.7, -7.7,
-7.8, -7.8, -7.8 and -7.9 ps, span 0.89 ps over the last ten, pulse 38.0 to 39.6 ps after the crossing,
VCTRL +0.15 mV, spur -46.8 dBc and 39.87 mW. It took 3933 s of wall time (1055 s to the end of the ring
bench, 1009 s of settling, 871 s for the first run and the step run, 998 s for the run made again), so the
bench was given 80 minutes. In CI on a clean clone of that revision tt locked with the same figures,
slow settled at -29.2 ps (not locked), and fast locked at +9.6 ps on its first run. The loop bench took
77 minutes at tt and 74 at slow, the model bench at fast ran past its 40 minutes beside them, and the
spec group took 87 minutes, against 53 with the eight-cycle trigger. The trigger is back on the last
eight cycles until the bench is cheaper, for example by taking the ring's excess from a shorter first run.

Between pulses the first run's ring ran -2.3, +0.1, +2.0, +6.0, +10.5, +13.5, +15.4, +16.9, +18.0 and
+19.0 ppm against the stand-in, so it was still speeding up after ten cycles, with a time constant of
about four cycles. The restart state comes from the open run, where the ring runs without pulses. We
suspect the HBTs' self-heating nodes, which settle to the pulses' share of the tail current after the
restart, but we have not separated them from the other slow nodes.

The first pumped comparison of a transistor run comes about 16 ns after the restart, because the ring ran
20 ppm slow in the first cycle when it came at 6 ns. The comparison at 6 ns is the pilot, with the pump
disabled (note "Starting the transistor loop").

## Phase step against the model

The phase-step run (step 6) starts from the state of the first transistor run with the reference moved
by half the smaller hold range, at most 10 ps, in the direction that takes the phase error towards zero.
Its errors less those of the first run, cycle by cycle, are the transistors' response, so the drift that
both runs share drops out. The run made again with VCTRL moved is judged for lock and spur but is not the
baseline, because it starts from another state. The model's response is `model.parameters.phase_step` with the same step, less
the same call with no step, over five cycles. step_mismatch_pct is the largest difference between the two
responses as a percentage of the step.

| Model input | Source |
|---|---|
| Ring gain (GHz/V) | Ring bench, as for the stand-in |
| Ring frequency at the settled VCTRL | Set so that realignment at the transistors' operating point holds it |
| Realignment: whole-period curve, stable point and beta of the code in use | Ring bench, as for the stand-in |
| Start | The pulse position of the first five transistor cycles, as an error from the curve's stable point |
| Detector charge against error | The corner's fitted file, model/fitted/CORNER.json, refused when it was fitted on other netlists than the bench's |

The model starts at the transistors' operating point rather than at the curve's stable point, because the
detector's offset keeps the loop 20 to 120 ps away from it, where the curve's slope is a third of beta or
less. Without a fitted file for the corner the bench prints no step_mismatch_pct and says so.

## Results

Schematic netlists as signoff netlisted them for `signoff sim signoff/apprel.toml loop --corner C` at the
start of the run, N = 28, strength code 8, +100 ps step. The runs were made with
`python3 -m bench.loop --jobs 1` in runs/loop/final_C with signoff's header and netlist of that start
(SIGNOFF_HEADER, SIGNOFF_NETLIST), all three corners at once, because signoff stops the bench at 60
minutes.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band, open-run ring (GHz) at the preset VCTRL | 13, 2.800623 at 1.29430 V | 5, 2.802283 at 1.25250 V | 20, 2.799839 at 1.29360 V |
| Correction curve: stable point, beta, hold early and late (ps) | 23.1, 0.343, 16.7, 17.4 | 33.0, 0.231, 20.2, 27.6 | 19.4, 0.211, 11.6, 8.3 |
| Pump gain ratio (step run) | 1.55 | printed only at the end | printed only at the end |
| Settling runs after the step run, last error, charge of the last ten cycles | 5, -14.1 ps, -0.09 ps | stopped in settle3 (operating point lost) | stopped by hand after settle2 (-2.25 ps), 970 s a run |
| First transistor run: pulse position (ps) | 42.4 to 48.7, heading for 57.4 | not reached | not reached |
| First transistor run: ring between pulses against the stand-in (ppm) | +17.5 to +29.1 | not reached | not reached |
| Second transistor run, reference moved (errors, ps) | -28.9 to -22.2, 1.80 over the last eight, spur -42.2 dBc, locked 0 | not reached | not reached |
| Power (mW), step_mismatch_pct, exit status | 39.87, 6.3 %, 0 | none, 1 | none |

## Cost

CPU seconds of each step in the runs above, with three benches and other work sharing the machine.

| Step | tt | slow | fast |
|---|---|---|---|
| Power-up (ramp, bias and ring decks, power-up run) | 179 | 202 | 205 |
| Open run | 240 | 237 | 249 |
| Ring bench: gain and 9 curve positions | 452 | 467 | 555 |
| Step run (settle0) | 378, stopped at 17 ps and made again at 11 ps | 212 | 722 |
| Settling runs (each) | 188 to 245, at 11 ps | 252 to 310, at 17 ps | 884 |
| First transistor run, 10 cycles | 665 | not reached | not reached |
| Second transistor run, 10 cycles | 629 | not reached | not reached |
| Phase-step run, 5 cycles | 402 | | |
| Whole bench, CPU and wall with one job | 3997, 4017 | | |

With `--jobs 2` the ring bench runs alongside the power-up and open runs, and the phase-step run
alongside the first transistor run. In the CI run of the revision before that second change (two jobs, two
settling runs, the phase-step run alongside the second transistor run), tt took 14 minutes to the end of
the ring bench, 18 minutes of settling and 16 minutes for the first transistor run, which was settled by the
bench's test, and signoff stopped the bench at its 50 minutes inside the phase-step run that followed.
Running the phase step beside the first run saves that last step. In the same CI run the divider bench
ran three ngspice jobs at each of three corners while the first transistor run was under way, so it now
runs one. The 30 minutes of CPU a corner are not reached: the settling runs took
1429 s at tt (six runs, all at 11 ps after the step run stopped at 17 ps) and the two transistor runs
1294 s.

## What failed

- The first stand-in drained its held-back correction with a 10 ps time constant. A correction of
  17 ps then ran the ring's phase backwards for a few ps, and when a retimed feedback edge fell just
  after a pulse (detector error near -15 ps at typical) the edge glitched and the feedback cml2cmos
  stopped the settling run with a time step too small. The drain now has a 30 ps time constant.
- Each settling run restarted the stand-in's ring from the detector error alone, about 2 to 14 ps off
  the position where the last run had left it. Realignment at slopes of 0.09 to 0.17 takes more than ten
  cycles to remove that, so the net charge of the last ten cycles still carried the transient (-6.5 ps
  at typical, where the last five cycles gave +0.6 ps). Every run now starts at the stand-in's operating
  point for its error, so its VCTRL and ring position belong together.
- The charge of the last comparison of a run was taken up to the end of the run, part of a reference
  cycle, and was averaged in with whole cycles. Only whole cycles are counted now.
- The bias lines of the blocks taken out first ended in resistors that drew 50 uA at their snapshot
  voltage. At slow the first settling run stopped at 3.35 ns with a time step too small in the bias
  block's core transistor (xq1), although the open run on transistors had passed. With a
  diode-connected nMOS on each line the same deck ran past that point to 6 ns. The lines now end in
  those.
- With 8 samples of the correction curve the stand-in's slope at the loop's operating point is that of
  a straight line between samples 45 ps apart. Between 37 and 58 ps after the crossing the curve's
  slope at typical is 0.06 against 0.22 for the straight line, and both the stand-in and the model then
  corrected about three times faster than the transistors. The bench now takes 16 positions.
- Settling runs moved VCTRL by the net charge over a slope of charge against VCTRL. At slow the first
  slope sent the stand-in from -14 to -114 ps, and four runs ended at -86 ps with 6 ps of charge left.
  The runs now step in detector error, where the charge's slope is about the pump's own.
- The split deck ran rl_pulsegen without the ring's realignment input as its load, and ref_pfd came about
  6 ps sooner than in the loop at typical. The stand-in then read a pulse position 7 ps later than the
  loop's geometry gave at the same detector error. The ring's input is now a load, and the split deck's
  own ref_pfd delay sets the stand-in's pulse time.
- After the pulse generator gained its band bits and the detector and pump were redrawn, the typical
  split deck stopped at 17 ps steps with a time step too small in the bias block's xq1 (settle0 at
  48.3 ns). Such a run was made again at 11 ps, and now every split-deck run takes 11 ps from the start
  (see the note on the settling time step).
- In the CI run before these changes the settling runs at typical ended at -12.7 ps with -0.18 ps of
  charge, but the ten transistor cycles then ran from -10.8 to -15.1 ps, still moving 4.9 ps over the
  last eight, and the bench exited 1, which took away every figure it had printed. The cause is the
  transistor ring's rest point (see the section on the transistor cycles). The bench now exits 0 with
  every figure but the spur in that case, and makes the transistor cycles again from the rest point.
- At fast each settling run made again at 11 ps cost about 900 s in CI, and the bench did not finish
  its settling within 60 minutes.

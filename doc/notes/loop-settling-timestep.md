# Loop: settling runs stop with a time step too small

With the new bias start-up, the dump follower for the full pump current and the longer detector reset in the
netlists, the split run's settling runs stopped in ngspice before the loop had settled:

- tt: the third settling run (settle2) stopped at 93.3 ns with "timestep too small" in the feedback cml2cmos
  (x_c2c_fb, device xqgn), which the ring and divider stand-in drives.
- slow: the first settling run (settle0) stopped at 3.35 ns in the bias block's xq1.

The second of these is covered in the note on the split run (bias lines of the blocks taken out).

## Cause

The stand-in drove fbq with an edge of 24 ps from 20 to 80 % of its swing. The retiming flop that it stands
for gives 43.5 ps in the loop's own transistor run at tt. With the split deck's largest step of 17 to
20 ps the stand-in's edge fell within one or two time steps, so both emitter followers of the converter
were switched within one step. The transistor loop runs with 7 ps steps and never stopped in the converter.

The converter on its own bench, fed by two cml_dff flops, runs at 20 ps steps at tt and fast. At slow that
bench, and at 100 ps steps every corner, stop during the supply ramp in the bias block's or the ring
buffer's own HBT and not in the converter.

## What was tried on the tt deck

Each row is the failing settle2 deck run again with one change.

| Change | Result |
|---|---|
| none (KLU, trap, largest step 20 ps) | stops at 93.3 ns in x_c2c_fb.xqgn |
| default sparse solver instead of KLU | the operating point fails (singular matrix at the bias block's xq2) |
| gear integration | stops at 13.3 ns |
| largest step 23 ps | stops at 23.3 ns |
| largest step 17 ps | runs to the end |
| stand-in edge of 46.5 ps, largest step 20 ps | runs to the end (105.5 ns) |
| stand-in edge of 46.5 ps, largest step 23 ps | stops at 23.3 ns in the bias block's xq1 |

Self-heating off in the converter's four HBTs, or twice the follower current, also let the 20 ps deck run
past 93.3 ns. Both change the time points of the whole run, so they show only that the stop is numerical.

The skew bench's settling deck at fast stops at 1.1907 ns in x_c2c_fb.xqgn as well. It ramps the supplies
with `uic`, gear and steps of up to 1 ns. With the converter's HBTs changed it still stops at 1.1907 ns,
blamed on x_dff_ret.xq19 or x_pulse.xq2, so that stop does not come from the converter.

## Fix

The loop bench measures the flop's own fbq edge (20 to 80 %) in the open run and sets the stand-in's edge
to it. The stand-in's largest step stays at 17 ps, because 23 ps stops in the bias block whatever the
edge. The converter is unchanged.

With the redrawn detector and pump and the pulse generator's band bits, the typical split deck stopped
at 17 ps as well, in the bias block's xq1 (settle0 at 48.3 ns). A settling run that stops with a time
step too small is made again at 11 ps, which cost about 400 s of CPU a run at tt and 900 s at fast.

## The stops at 17 ps

The first settling run of the tt CI run (settle0, largest step 17 ps) was made again by hand with one
change at a time.

| Change | Result |
|---|---|
| none | stops at 48.291 ns in x_pulse.xq19 |
| 2 pF on VCC and 1 pF on VDD | stops at 8.291 ns in x_bias.xq1 |
| HBT thermal and substrate nodes left out of the restart state | the operating point fails in x_bias.xq1 |
| breakpoint on every jump of the stand-in's pulse time | stops at 48.291 ns in x_bias.xq1 |

Every stop lies 191 ps after a falling edge of the reference (8.1 and 48.1 ns), where the reference path
switches the pulse generator's counter stage (xq18, xq19) and the replica buffer and flop. Newton does
not converge there even at a step of 2e-23 s, and the device that ngspice names changes from run to run. The stand-in's own discontinuity (its pulse time steps by one reference period at 8.308 and
48.308 ns) is not the cause, because the breakpoint that takes it out leaves the stop in place. The
earlier falling edges of the same run passed, so the stop depends on where the time points fall.

Not fixed. Every run of the split deck now takes 11 ps from the start, and none is made again. The bench
used to make a stopped run again at 11 ps and log the stop, and signoff takes a bench that printed a
simulator failure as failed: the tt run of `signoff sim signoff/apprel.toml loop --corner tt` that stopped
once at 17 ps in its step run printed every figure (locked 0, spur -45.2 dBc, power 39.87 mW, pump gain
ratio 1.55, settled charge +1.73 ps, step mismatch 17.3 %) and signoff took none of them.

## Operating point lost at slow

In the slow run of the bench with these changes, the fourth settling run (settle3, preset 1.25208 V,
-36.1 ps) lost its operating point: gmin stepping returned NaN on every node, starting in the bias
block's HBT thermal nodes, and the 11 ps retry lost it in the same way because the operating point does
not depend on the step. The three runs before it, with presets 0.2 to 2.7 mV away and the same
snapshot, found theirs. Every split deck log also shows the kit's warning that the HBT temperature
limiting function received NaN during gmin stepping. Not fixed. A retry from a preset a few uV away, or
the bias block held at its own testbench's state for the operating point only, are the candidates.

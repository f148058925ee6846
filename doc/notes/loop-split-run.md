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
3. The stand-in is fitted (see below), on the ring bench and from the open run.
4. Runs on the split deck. A step run of eight cycles starts from the stand-in's own operating point
   with the phase step (+100 ps by default) and gives the pump gain ratio. Settling runs of eleven
   cycles follow, the first from the operating point and each later one preset to the VCTRL and phase
   error that the last one asks for, with the stand-in's ring started at the position where the last run
   left it. They stop when the net pump charge over the last ten cycles is within 1 ps of on-time, or
   after four runs.
5. The transistor loop restarts from the snapshot with VCTRL and C1 at the settled C1 and the reference
   placed for the settled phase error, with the pump enabled 1 ns before the first comparison, and runs
   ten reference cycles.

## The split deck

The split deck is `design/pll_top.spice` with the ring, the ring buffers, the output buffer, the
prescaler, the swallow counter, its level converters and both retiming flops replaced by the stand-in in
`bench/behavioural/ring_divider.spice`. The bias block, ref_buf, rl_pulsegen, the replica buffer and flop,
both cml2cmos converters, vco_vi, pfd, cp, lpf, vctrl_mon and the pump's level shifter stay on transistors.
It restarts from the same power-up snapshot as every transistor run, with the same nodes solved by the
operating point. Its time step is at most 20 ps, because it has no ring phases to resolve.

The stand-in is fitted at each corner as follows.

| Quantity | Source |
|---|---|
| Ring frequency at the open run's VCTRL | The loop's own open run |
| Gain (GHz/V) | Ring bench, 10 mV either side of that VCTRL |
| Correction against the pulse position | Ring bench, 8 pulse positions over one ring period at the strength code in use |
| ph0 crossing to retimed feedback, feedback to fb_pfd, ref_in to the pulse centre and to ref_pfd | The loop's own open run |
| Pulse levels and area | rl_p - rl_n in the open run |
| Supply current of the blocks replaced | Open run less the first settling run |

Because the correction is a table over the whole period, the stand-in has the ring's hold range and its
unstable point. A frequency error beyond the hold range slips through the null, as R33 saw on
transistors, where a linear beta would have settled 0.28 periods away.

The stand-in's own operating point is computed before the first settling run. The detector's null fixes
the pulse's position after the ring's crossing through the loop's delays, and VCTRL must then make the
ring's frequency error per reference cycle equal to the correction at that position. Later settling runs
move VCTRL by the net charge over the slope of charge against VCTRL. The first slope follows from the gain
and the curve's slope at the operating point, and later ones come from the last two runs, because the
pump gives about three times its nominal charge for late feedback and about its nominal charge for early.

The stand-in's fbq edge is faster than the flop's, so cml2cmos passes it about 12 ps sooner than in the
loop. The step run measures that delay, and the stand-in's retiming delay is shortened by the difference
for the settling runs, so that the ph0 crossing to fb_pfd delay is the loop's own.

## Figures

| Figure | Run |
|---|---|
| offset_drift_ps (settled_charge) | Last ten cycles of the last settling run |
| pump_gain_ratio | Cycles 1 to 5 of the first settling run, after the step |
| locked, phase_error_ps, vctrl_drift_mv | The ten transistor cycles |
| spur_dbc | Last eight transistor cycles, read only when their phase error stays within 2 ps |
| power_mw | Last eight transistor cycles |

The lock test on the transistor cycles needs a steady phase error (within 2 ps), an error within the
25 ps offset budget, VCTRL within 1 mV, N ring cycles in every reference cycle, and every realignment
pulse on the rising stretch of the ring bench's correction curve around its stable point, so that each
correction has the sign that pulls the ring back.

## Results

Schematic netlists, N = 28, strength code 8, +100 ps step. Typical is the run of
`signoff sim signoff/apprel.toml loop --corner tt` on the netlists in build/, with band 13 and VCTRL
1.2894 V from the bench's defaults. Fast is
`python3 -m bench.loop --corner fast --band 20 --vctrl 1.2924` on the same netlists, made before the
settling runs started the ring at the last run's position and before only whole cycles were counted.
Its charge figure is given both as printed and over whole cycles from the same waveforms.

| Figure | tt | fast |
|---|---|---|
| Band, settled VCTRL (V) | 13, 1.29001 | 20, 1.29086 |
| Realignment on the ring bench: stable point, slope, hold early and late (ps) | 35.7, 0.235, 15.6, 17.0 | 35.8, 0.138, 8.7, 9.3 |
| Settling runs, charge of the last ten cycles of the last one (ps) | 4, -0.51 | 4, -1.64 printed, -2.11 over whole cycles |
| Pump gain ratio (step run) | 2.67 | 1.88 |
| Stand-in phase error at the end of settling (ps) | -11.5 | +3.4 |
| Transistor phase error, cycles 1 to 10 (ps) | -9.2 to -7.3 | +0.8 to +1.2 |
| Transistor phase error, mean and span of cycles 1 to 10 (ps) | -7.47, 2.07 | 1.16, 0.47 |
| Transistor charge into the filter a cycle (fC) | +0.24 | -0.09 |
| VCTRL drift over the ten cycles (mV) | +0.33 | -0.013 |
| Ring cycles a reference cycle | 28 in every cycle | 28 in every cycle |
| Pulse centre after the crossing (ps) | 9.7 to 8.0 | 351.6 to 351.0 (-5.7 to -6.3) |
| locked | 1 | 1 |
| Spur over the last eight cycles (dBc) | -34.8 | -34.2 |
| Power (mW) | 38.4 | 46.1 |
| CPU: power-up, open run, stand-in fit, settling runs, transistor cycles (s) | 133, 211, 372, 282, 417 | 216, 209, 512, 312, 632 |
| CPU of the whole bench (s) | 1414 | 1881 |

At both corners the transistor loop takes up the stand-in's state within two cycles, holds a count of 28
and keeps every pulse on the rising stretch of the curve. At typical its phase error settles about 4 ps
later than the stand-in's, where the pump still adds 0.24 fC a cycle (12 ps of on-time), so the ten
transistor cycles show the lock but not the settled charge, which comes from the stand-in. At fast the
transistor error settles 2.2 ps earlier than the stand-in's, and the pump takes 0.09 fC a cycle.

## What failed

- The first stand-in drained its held-back correction with a 10 ps time constant. A correction of
  17 ps then ran the ring's phase backwards for a few ps, and when a retimed feedback edge fell just
  after a pulse (detector error near -15 ps at typical) the edge glitched and the feedback cml2cmos
  stopped the settling run with a time step too small. The drain now has a 30 ps time constant.
- Each settling run restarted the stand-in's ring from the detector error alone, about 2 to 14 ps off
  the position where the last run had left it. Realignment at slopes of 0.09 to 0.17 takes more than ten
  cycles to remove that, so the net charge of the last ten cycles still carried the transient (-6.5 ps
  at typical, where the last five cycles gave +0.6 ps). Every later run now starts the ring at the last
  run's position, moved by the change of VCTRL.
- The charge of the last comparison of a run was taken up to the end of the run, part of a reference
  cycle, and was averaged in with whole cycles. Only whole cycles are counted now.
- The bias lines of the blocks taken out first ended in resistors that drew 50 uA at their snapshot
  voltage. At slow the first settling run stopped at 3.35 ns with a time step too small in the bias
  block's core transistor (xq1), although the open run on transistors had passed. With a
  diode-connected nMOS on each line the same deck ran past that point to 6 ns. The lines now end in
  those.
- With 8 samples of the correction curve the stand-in's slope at the loop's operating point is that of
  a straight line between samples 45 ps apart. The ten transistor cycles at typical then settled about
  4 ps away from the stand-in's phase error, and the pump still moved 0.24 fC a cycle.

# Closed loop at typical: charge per comparison

## What failed

The first closed transistor loop at the typical corner (band 13, N = 28, strength code 8) did not lock. The
phase error at the detector started at 107 ps with the feedback late, grew to about 900 ps within 15
cycles and was still 358 ps after 40 cycles. The divider counted 28 in every cycle.

Every comparison took about 30 fC out of VCTRL, where the pfd and pump testbench gives +4.2 fC at +100 ps.
The filter charge over the first five pumped cycles was -5.4 times the nominal pump charge for the measured
errors.

## Cause

Every loop run restarted from the 15 ns power-up snapshot and held all of its nodes with `.ic`, the pump's
internal nodes included. Those nodes had not settled in 15 ns, because the dump follower and the replica
amplifier take about 200 ns.

| Node | Snapshot (V) | Pump's operating point at VCTRL 1.231 V (V) |
|---|---|---|
| vdump | 0.142 | 1.233 |
| xn | 0.105 | 1.121 |
| xp | 0.627 | 1.377 |
| vrep | 1.583 | 1.232 |
| vbp | 2.244 | 1.590 |

With vbp that high the up source was starved, and the dump follower can source only about its 10 uA tail
against the 20 uA down current. Each comparison then dragged xp and xn to VCTRL. The pfd, cp and lpf
testbench started from the same node values gave -35.0 fC per comparison, and +4.1 fC started from the
pump's own operating point. The bias current, VCC, the preset switches, vco_vi and the monitor's inputs
were each checked and are not involved.

## Fix

A restart no longer holds the pump's nodes. They are given to ngspice as `.nodeset` only, so the
operating point solves them with the pump disabled and VCTRL and C1 held at the preset. The loop bench
checks vdump and vrep against VCTRL at the start of every open run and 100 ps before the pump is enabled,
and stops when either is more than 5 mV away. The restart sequence is described in the note on starting
the transistor loop.

## Result

Closed run at typical from the schematic netlists, band 13, N = 28, strength code 8, preset VCTRL
1.24086 V, step of -60 ps (feedback early):
`python3 -m bench.loop --corner tt --dir runs/loop/tt_m60 --cycles 10 --step -60 --band 13 --vctrl 1.2400`.

vdump was 1.7 mV and vrep 0.2 mV above VCTRL at the start of the open runs, and 1.67 mV and 0.15 mV just
before the pump was enabled. The charge per comparison is taken from both filter capacitors just before
successive comparisons (C1 dV(c1) + C2 dV(vctrl)). The first comparison is not pumped.

| Cycle | Phase error (ps) | Charge into the filter (fC) | 20 uA times the error (fC) |
|---|---|---|---|
| 0 | -56.4 | +0.11 | not pumped |
| 1 | -49.5 | -1.88 | -0.99 |
| 2 | -43.1 | -1.65 | -0.86 |
| 3 | -36.9 | -1.41 | -0.74 |
| 4 | -31.8 | -1.18 | -0.64 |
| 5 | -28.0 | -0.98 | -0.56 |
| 6 | -25.3 | -0.82 | -0.51 |
| 7 | -23.5 | -0.70 | -0.47 |
| 8 | -22.4 | -0.63 | -0.45 |
| 9 | -21.6 | -0.59 | -0.43 |

The charge now has the sign of the error and shrinks with it, and the error falls every cycle. Over the
first five pumped cycles the charge is 1.87 times the nominal, close to the gain of the detector and pump
measured on their own testbench. The error was -21.2 ps after ten cycles and still moving by about 0.4 ps
a cycle, so ten cycles do not show lock.

From a +100 ps step (feedback late) the same bench gave +5.61, +5.76, +5.76, +5.63 and +5.37 fC at
errors of 114.6, 115.8, 112.2, 106.0 and 98.4 ps in cycles 1 to 5, and the error fell to 45.6 ps after
ten cycles:
`python3 -m bench.loop --corner tt --dir runs/loop/tt_p100 --cycles 10 --step 100 --band 13 --vctrl 1.24086`.
The charge is about 50 fC/ns of error on that side and about 38 fC/ns on the early side, the asymmetry
that the detector's own testbench shows.

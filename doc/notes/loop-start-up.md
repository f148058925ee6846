# Starting the transistor loop

The loop bench builds one start state at power-up and restarts every open and closed run from it. A
restart holds most nodes at the snapshot and lets the operating point solve the nodes that settle slowly,
so every run starts with the pump and the bias settled at its own preset VCTRL.

## Start sequence

1. The supplies ramp from zero with `uic` for 5 ns, which settles the CMOS and the static bits.
2. The bias block's own testbench runs for 5 us, and the ring's own testbench runs for 3 ns at the same
   band, VCTRL and strength. Their node voltages replace the loop's bias and ring nodes, so the bandgap
   is started and the ring is handed over running.
3. The loop runs for 15 ns from that state with one reference pulse, which clears the replica flop. Its
   end state (ngspice `wrnodev`) is the snapshot for every later run.

Every run, the power-up run of step 3 included, restarts from the snapshot as follows.

| Nodes | Start |
|---|---|
| VCTRL, C1 and the filter's internal nodes | `.ic` at the preset VCTRL |
| pump (x_cp), bias block (x_bias, vbg), bias lines (ib_*, iref_cp), vco_vi, isig, icc, vctrl_mon (x_mon) and vmid | `.nodeset` at the snapshot, solved by the operating point |
| detector flops (u_y, d_y, up, dn and the reset gates) | `.ic` at the reset state, their stack nodes solved |
| every other node | `.ic` at the snapshot |

The power-up run sees one reference pulse and then feedback edges alone, so its snapshot holds dn set,
as a tri-state detector must until the next reference edge. A running loop meets each comparison with both
flops reset, so every restart starts them there. A settling run at tt that kept the snapshot's dn pumped
down for about 1.7 ns more than its later cycles, from the pump's enable to the first reset, and the
settling runs that followed did not settle.

A restart's ring gives its first feedback edge about 6 ns in (6.12, 6.24 and 6.00 ns at tt, slow and
fast). The whole-loop runs meet it with a pilot reference edge, placed for the settled phase error while
the pump is still disabled, so the flops are reset and the ring realigned once before the pumped cycles,
which start one reference period later. The pilot must leave ref_in at least 2 ns after the restart, or
the bench stops with an error.

The pump is disabled (cp_en low) and preset is low when the operating point is solved, so the dump
follower and the replica loop settle vdump and vrep onto the held VCTRL. The snapshot values only guide
the solution, which keeps the bandgap out of its zero-current state. `.option noopiter` goes straight to
gmin stepping and saves time on the operating point.

## Checks

The bench stops with an error when either check fails.

- vdump and vrep lie within 5 mV of VCTRL at 14 ns into each open run and 100 ps before the pump is
  enabled in the closed run.
- The ring's frequency in three equal windows from 14 to 31 ns of each open run agrees within 20 ppm
  before the run is used to fit the stand-in for the split run (see the note on the split run).

## What failed

- The whole loop had no operating point that ngspice could find. Gmin stepping, source stepping and the
  transient fallback all failed with NaN on every node, reported at the first HBT of the bandgap.
- With the supplies ramped from zero and `uic`, a `.ic` on VCTRL did not hold. Each cap_cmim has a
  55 mOhm resistor in series with its internal plate node, which started at zero and pulled VCTRL down by
  0.3 V within 100 ps.
- A restart from a snapshot with `uic` stopped at the first time point, because the snapshot holds the
  circuit's nodes but not the devices' own internal nodes.
- The bandgap takes about 2.7 us to start, far longer than a loop run can afford.
- With the bandgap's settled state put in and the operating point solved again, the ring sat on its
  balanced point and never started.
- Holding every node at the 15 ns snapshot left the pump's internal nodes where the power-up had left
  them, far from their settled values, and each comparison then took charge out of VCTRL (see the note on
  the pump charge in the closed loop).
- Holding the bias block at the snapshot left it a few mV from its loaded state at the loop's own VCC
  (vbp 1.47367 V held, 1.47285 V solved), and it drifted for tens of ns. The ring slowed by 195 ppm
  across the open run, which the preset then carried into the closed loop.
- With the one-polarity realignment in the ring, the open run's frequency still rose by 80 ppm between
  2 and 21 ns. In that run isig and icc moved by about 45 uV in the first 5 ns after the restart, and
  VCTRL crept 0.13 mV above C1 with a time constant of about 6 ns while the pump was disabled. That is
  about 10 nA through R1 which the operating point does not see. Carrying VCTRL's offset from C1 over
  from the power-up snapshot made things worse (182 ppm), because the power-up run itself leaves VCTRL
  3.4 mV above C1 after 15 ns (1.7 mV after 30 ns). The open run is now 32 ns long and its windows
  start at 14 ns, after both have settled.
- At the fast corner (band 20, VCTRL 1.2864 V) the open run still drifted by 31 ppm across its windows,
  and by 77 ppm at another preset. The slow node is vmid, the preset voltage that vctrl_mon gives the
  pump. With the monitor disabled vmid is held only weakly, the snapshot leaves it at 0.053 V, and the
  pump's open preset switches leak into it from C1 and VCTRL. vmid rose by 6.9 mV, VCTRL by 0.047 mV
  and vbg fell by 0.16 mV between 4 and 22 ns, and the ring's frequency followed. This leak is also the
  source of the VCTRL creep above. The monitor's nodes and vmid are now solved by the operating point
  of every restart (vmid 0.560 V at fast), and in the same 18 ns VCTRL then moves by 0.001 mV and vbg
  not at all. The ring's own realignment bias nodes (erl, vcas and the strength switch nodes) still rise
  by about 0.3 mV over that time with or without them solved.
- With vmid solved the fast corner's open run still spread by 44 ppm, now up and then down (2.797659,
  2.797782 and 2.797705 GHz). The ring's period, cycle by cycle, swung by about 100 ppm in a sawtooth
  of 11 cycles. That is the time step and not the circuit. The step was 1/50 of the target period, the
  ring ran 0.18 % slow, so the time grid slid by 0.09 of a step each cycle and the integration error
  changed with it. A locked ring takes exactly 50 steps a cycle and does not see this. The open runs now
  take 50 steps of the ring's own period, measured over the second half of the power-up run (or of the
  target period for a second open run), with the step written to 8 digits.
- Once the detector's flops held until the reset, the whole-loop runs, which placed their first reference
  edge on the restart's second feedback edge, began with dn set by the first one. It held across the
  pump's enable until that reference edge, and the ten transistor cycles drew -69.9, -58.0 and -68.7 ps
  of on-time a cycle at tt, slow and fast, so the spur was no longer read. The pilot reference edge above
  pairs that feedback edge.

# Starting the transistor loop

## What failed

- The whole loop had no operating point that ngspice could find. Gmin stepping, source stepping and the
  transient fallback all failed with NaN on every node, reported at the first HBT of the bandgap.
- With the supplies ramped from zero and `uic`, the loop powered up, but a `.ic` on VCTRL did not hold. Each
  cap_cmim has a 55 mOhm resistor in series with its internal plate node, which started at zero and pulled
  VCTRL down by 0.3 V within 100 ps.
- A restart from a snapshot of node voltages with `uic` stopped at the first time point. The snapshot holds
  the circuit's nodes but not the devices' own internal nodes, which then started at zero.
- The bandgap takes about 2.7 us to start, far longer than a loop run can afford, so after a 10 ns ramp it
  was still off and so was every current in the loop.
- With the bandgap's settled state put in and the operating point solved again, the ring sat on its
  balanced point and never started.

## Fix

The loop bench builds its start state in three short steps and restarts every later run from it.

1. The supplies ramp from zero with `uic` for 5 ns, which settles the CMOS and the static bits.
2. The bias block's own testbench runs for 5 us, and its node voltages replace the bias nodes of the loop.
   The ring's own testbench runs for 3 ns at the same band, VCTRL and strength, and its node voltages replace
   the ring's, so the ring is handed over running.
3. The loop then runs for 15 ns from that state, with one reference pulse to clear the replica flop, and
   its end state (ngspice `wrnodev`) is the start of every open and closed run.

A restart holds every node at the snapshot with `.ic` (no `uic`), so the operating point only solves the
devices' internal nodes, and the loop filter's nodes, including the MIM plates, are set to the preset.

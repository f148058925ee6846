# cmos2cml swing at the slow corner

## What failed

With N = 31 at the slow corner the divider counted 28, so no cycle was swallowed. The MC output of cmos2cml swung only 180 mV, which leaves the merged NOR of presc45 about 2 Vt from its reference at 125 C.

## Cause

The hv nMOS pair (6 um) needed nearly all of the 1.14 V gate drive at 200 uA, so its common source sat too low and the tail mirror ran in triode. Widening the pair to 16 um restored the current, but the 1.2 V gate steps then kicked the outputs 110 to 135 mV above VCC through the gate-drain overlap, and the delay doubled.

## Fix

The pair is 10 um wide with a 150 uA tail whose mirror is 8 um wide, and the loads are 2.2 kOhm. Each output carries an hv nMOS of half the pair width, with drain and source on that output and its gate on the opposite input phase, which cancels the overlap kick to within 20 mV. Both gates are driven through equal delays (an inverter and an always-on transmission gate).

# Current sinks at 1.6 V Vce

Every tail and follower sink is an npn13G2 mirrored from the 50 uA bias input, with 0.25 V of emitter degeneration.

## What failed

At the fast corner (2.625 V, -40 C) the sinks under pairs whose bases sit at VCC, and the sinks of followers driven from VCC-level signals, reached 1.59 to 1.60 V Vce. That leaves no room under the device's 1.6 V rating.

## Fix

A resistor in series with the collector of each of these sinks drops 0.2 V at its nominal current. The latch tails of cml_dff sit one level lower and keep their plain sinks, because their Vce is already only about 0.45 V at the fast corner. The largest Vce of any HBT in ring_buf, cml_dff, ref_buf, rl_pulsegen and out_buf at the fast corner is now 1.46 V (schematic).

## Later change

cml_dff, ref_buf and rl_pulsegen now sink their currents through sg13_hv_nmos mirrors, which have no Vce limit, so they need neither the degeneration nor the collector resistors. ring_buf and out_buf keep the npn13G2 sinks described above.

# cml_dff power and device count

The flop draws 0.57 mA from VCC (1.42 mW at typical). The master latch runs at 110 uA and the slave at 225 uA with a 250 mV swing, the clock followers at 65 uA each and the clear at 60 uA. Every current sink is an sg13_hv_nmos mirrored from an nMOS diode on ibias, so the block has 19 npn13G2, 5 rppd and 8 MOS devices instead of 35 npn13G2 and 26 rppd. The sinks need no degeneration resistor and no collector resistor for Vce, which removed most of the rppd devices and the cost they carried in a long transient.

## What failed

- The first version at the same total current used sinks of 20 um per 50 uA at L = 1 um. Their drain capacitance sat on the clock follower and tail nodes, and clk to q was 43 to 46 ps at typical.
- With the sinks at L = 0.5 um (10 um per 50 uA) and 180 uA in each latch, clk to q was still 47 to 50 ps at the slow corner.

## Fix

We use L = 0.5 um for the diode and every sink, and move current from the master into the slave, which drives the next block. The mirror gives about 8% more than its ratio at the follower sinks, whose drains sit near 1.5 V, so the supply current at the fast corner is 10% above typical.

| Corner | clk to q (ps) | clear to q (ps) | Power (mW) |
|---|---|---|---|
| tt | 30 to 32 | 160 | 1.42 |
| slow | 41 to 42 | 191 | 1.32 |
| fast | 23 to 24 | 135 | 1.55 |

Figures are from the cml_dff testbench at 3.2 GHz on the schematic, toggling through a cml2cmos load.

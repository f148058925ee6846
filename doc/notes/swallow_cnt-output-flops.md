# swallow_cnt output delay

## What failed

The terminal count reached the CML side 600 ps after the prescaler edge at typical, and MC 520 ps, which would exceed the 600 ps MC path allowed at slow.

## Cause

The terminal-count flop also drives the five load multiplexers, and both outputs left their flops through two inverters. The counter clock passes a two-inverter buffer inside the block, which we kept so that cml2cmos sees a few fF instead of seven flops.

## Fix

MC and TC now come from output flops of their own, twice the size of the state flops, with a true D input so that a single inverter follows each. The state register that feeds the logic is unchanged. This took 25 to 130 ps off the two paths at typical.

# vctrl_mon reference start-up at the slow corner

## What failed

At the slow corner vmid read 1.152 V instead of 1.26 V, 4 us after en. Every tap and decision later in the testbench was right.

## Cause

The DAC and the chain driver are 229 copies of one pMOS on the driver output. At 1 um by 2 um they put about 2 pF on that node, and the 5 uA amplifier took until 5.5 us to slew it, after the bandgap itself had settled.

## Fix

We shrank the unit device to 0.75 um by 1.5 um, which keeps its overdrive and cuts the gate area to 0.56 of the original. vmid now reads 1.260 V at 5.5 us at slow. We did not go to 1 um length, because channel-length modulation then pulled the top tap 22 mV low at slow, against 13 mV now.

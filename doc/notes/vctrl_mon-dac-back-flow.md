# vctrl_mon DAC back flow

## What failed

The first current DAC read 1.193 V at code 15 instead of 1.25 V, so the comparator decided high with vctrl at 1.22 V. Codes 0, 7 and 31 were right.

## Cause

Each bit current passes to tsel through an hv pMOS and is dumped to ground by an hv nMOS while its code bit is low. The pass gate sat at ground. With bit 4 dumped, its drain node was held near 0 V and tsel (1.25 V) became the source of the pass device, which turned on and drew current out of tsel.

## Fix

The pass gate now takes the code complement, the same VDD-level signal that drives the dump. A dumped bit therefore sees its pass gate at VDD, and back flow needs tsel above VDD plus a threshold, which the highest tap reached with any bit dumped (1.85 V) does not give. The tap error is now within 13 mV at every corner.

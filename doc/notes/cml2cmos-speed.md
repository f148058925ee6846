# cml2cmos delay

## What failed

The MC path (prescaler output edge to MC settled at the prescaler input) came to 770 ps at typical, against the 600 ps allowed at slow. The first cml2cmos alone took 418 ps of it. That version fed sg13_hv_pmos diode loads from the HBT pair and passed their copies through lv nMOS and pMOS mirrors into a current-summing node.

## Cause

Every mirror switched fully on and off, so four slow mirror nodes sat in series. A second attempt loaded the mirrored currents with rppd resistors and drove a cross-coupled lv latch. It was slower still (580 ps), because a 3 um hv pMOS needed 1.5 V of gate drive at 100 uA, which saturated the input pair, and the wide pMOS that avoided this made the 8 kOhm node slow.

## Fix

Two emitter followers shift the CML input down by two Vbe, to 0.6 to 1.0 V across the corners, and an lv nMOS pair with a pMOS mirror load converts it on VDD. No hv device is left in the signal path. The delay is now 165 ps rising and 191 ps falling at typical and 246 ps at slow, and the VCC side takes 0.25 mW.

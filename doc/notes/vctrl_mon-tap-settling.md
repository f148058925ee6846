# vctrl_mon tap settling after a code step

## What failed

With vctrl held still and the code stepped as in the testbench, tsel takes 76 to 175 ns to settle within 10 mV at typical. The tapped ladder took 13 to 62 ns for the same steps. Every decision in the testbench is still right, because each code is held for 500 ns.

## Cause

When a bit moves from the dump to tsel, its drain node jumps from near 0 V to tsel. The gate-drain overlap of the 124 bit devices kicks the shared gate node by about 20 mV, which moves every DAC current by about 2 %, and the 5 uA driver needs about 100 ns to pull the chain back.

## Status

Not fixed. A 20 uA driver tail made the driver loop oscillate, and a 4 pF capacitor from the gate node to VCC slowed the recovery further. A diode-connected pMOS on the gate node, set by an nMOS that the amplifier drives, should hold the node at low impedance. The SAR in the logic must allow for the settling time above until then.

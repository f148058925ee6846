# Operating point with several HBT blocks

## What failed

Testbenches that combined cml_dff or rl_pulsegen with cml2cmos stopped in the operating point with NaN on every node, and one run ended in a segmentation fault. Each block alone converged. Gmin stepping and source stepping both failed, and whether a deck converged changed with unrelated settings such as the value of `rshunt`.

## Cause

Each testbench feeds the bias inputs from ideal 50 uA sources. Newton starts every node at 0 V, where the bias diode conducts nothing, so the first step pushes the bias node far above any real voltage. The exponential in the HBT model then overflows, and the self-heating temperature of the first VBIC instance receives NaN. Small decks happened to recover from that step, larger ones did not.

## Fix

Every testbench puts a `.nodeset` of 1 V on its bias inputs, which is close to the voltage of the diode behind them. The benches also keep `.option rshunt=1e9`. The shunt draws at most 2.6 nA per node, so no figure moves. Any deck that feeds ibias from an ideal current source needs the same node set.

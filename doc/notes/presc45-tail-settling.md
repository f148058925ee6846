# presc45 tail mirror settling

## What failed

With hv nMOS tails 8 um by 0.9 um, the divide-by-4 ratio read 4.0066 at typical. The output period crept up over the first 15 ns of the run.

## Cause

The 50 uA bias current had to charge the gates of all 36 mirror copies (about 1.2 pF) from zero, so the tail currents were still rising when the ratio was measured.

## Fix

The tails, follower sinks and reference sink are now 4 um by 0.5 um per copy, about a quarter of the gate area. The ratio reads 4.00001 at typical. The shorter channel also raised the tail currents by about 15 %, so the swing went from 294 to 338 mV and the power at typical from 4.01 to 4.54 mW.

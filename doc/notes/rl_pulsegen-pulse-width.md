# Realignment pulse width at the fast corner

The pulse is the reference AND the inverse of the reference delayed by two replica stages, so its width is two stage delays. Each stage has a signal pair and a cross-coupled pair on separate tails, as in the ring.

## What failed

With 0.3 mA signal tails, 0.1 mA cross-coupled tails and 750 Ohm loads, the pulse was 50 ps wide at typical, 68 ps at slow and only 38 ps at fast, below the 40 to 80 ps window.

## Fix

We cut the tails to 0.27 and 0.09 mA and raised the loads to 815 Ohm, which keeps the swing and slows each stage by about 9%. The width is now 43 ps at fast, 56 ps at typical and 76 ps at slow (schematic, 30 fF per side on rl). Both ends keep only 3 to 4 ps of margin. If the ring's stage loads change, these two stages must follow them.

A later 10 uA bleed on the cascode of the pulse AND pulled one output down by 10 mV and cut 2 ps from the width at fast. The other output now carries an identical bleed through a dummy cascode, which restored the width.

The clear pulse first came out 138 ps wide at typical, too short to be sure of clearing both latches at slow. We enlarged the MIM load of its slow stage from 54 to about 120 fF, which gives 220 to 350 ps over the corners.

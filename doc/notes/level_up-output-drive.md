# level_up: output taken from the latch

The output inverter was removed and the output is taken from the latch node that follows the input. The second pull-down is driven from its source (gate on VDD, source on the input), so the VDD input inverter is also gone and each bit has four devices.

With the original latch sizes (0.3/1 um pMOS) the output rose through the weak latch pMOS alone. Into 200 fF it took 13 ns to reach VCC/2 at the typical corner and did not reach it within 18 ns at the slow corner. We widened the output-side pMOS to 0.6/0.45 um and its pull-down to 4 um so the latch still flips at the slow corner.

| Corner | Rise delay (ns) | Fall delay (ns) |
|---|---|---|
| tt | 3.1 | 1.7 |
| slow | 4.9 | 3.1 |
| fast | 2.1 | 0.9 |

The delays are for a 200 fF load. Every output is a static setting, so a few nanoseconds are harmless. Note that the input driver must sink the pull-down current while the input is low.

# ring_vco: band capacitor weights

The first band bank scaled each MIM capacitor's width and length by the square root of its weight. The kit's cap_cmim model has a perimeter term, so those capacitors were not binary and the band steps were uneven. Every bit now uses the same unit capacitor with m set to its weight, and the switch width scales in the same way so each bit has the same RC.

The switch is a trade between its on-resistance and its off capacitance. With narrow switches (0.6 um per unit) the small bits act only partly at the fastest bands, so the step near band 0 was half the average step. With wide switches (3 um per unit) the drain junctions in series with the MIM load the ring in every band, and the span fell from 2.7 to 1.9. We use 0.75 um per unit.

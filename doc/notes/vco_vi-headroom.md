# vco_vi: input stage headroom

The first plan for vco_vi was a degenerated differential pair comparing VCTRL with a 1.25 V reference. No device type worked across the whole 0.80 to 1.70 V window at 2.375 V.

- A pMOS pair needs its source near VCTRL + 0.75 V plus the degeneration drop, so at VCTRL = 1.70 V the tail source is left with less than 0.1 V.
- An npn or nMOS pair puts its emitters (sources) within 0.1 V of ground at VCTRL = 0.80 V, so the tail sink collapses. A plain npn with an emitter resistor has the same fault and loses all gain below 0.85 V at -40 C.

We now shift VCTRL up by a wide pMOS follower (MPF, kept near threshold) into a resistor to ground (RV). The follower's bias current is fixed, so the follower's own drain current falls linearly as VCTRL rises, and that current is mirrored out of isig and into icc. The gate is the only connection to VCTRL, so the loop filter sees no DC load. The follower source reaches about VCC - 0.2 V at the top of the window, which is where the headroom runs out at the slow corner.

# cp: charge per cycle at zero phase offset

With both up and dn pulsing for the minimum on-time, the pump delivered several fC per cycle into the filter, which the loop would cancel with a static phase offset of more than 100 ps. Three causes were found in turn.

- up drove its switch through one gate and dn drove its switch directly, so the two switches turned on at different levels of the slow shifter edges. Both inputs now enter identical NAND gates (gated by en and preset) with identical loads, and the switches are driven one or two inverters later, where the edges are sharp.
- The switches first had their wells on VCC, and body effect left xp about 300 mV above vctrl. Wider switches cured that but injected tens of fC per edge. The pMOS switches now have their wells tied to xp, the dump and main switches are the same size so xp and xn stay put when the current is steered, and small switches are used.
- Half-size dummy switches on vctrl, driven in antiphase, take back most of the remaining channel charge.

## Residue and static offset

The charge at zero offset is read on the pfd, pump and filter testbench, which runs the pump from the bias block and the detector from two cml2cmos. The static offset adds the nominal skew of 10 ps, the residue over the 20 uA pump current and 1 % of the on-time. At beta 0.40 it must stay within 7 ps / beta = 17.6 ps.

| Corner | Residue (fC) | On-time (ps) | Static offset (ps) |
|---|---|---|---|
| tt, short reset | 0.70 | 281 | 47.9 |
| tt | 0.86 | 457 | 57.4 |
| slow | 1.95 | 680 | 114.1 |
| fast | 0.02 | 333 | 14.4 |

At typical and slow the residue alone is 2.4 and 5.5 times the budget, while fast meets it. The longer reset (see the note "pfd: detector and pump gain") adds about 0.15 fC and 2 ps more. This note stays open. The switches still sit between the cascodes and vctrl, so every switching edge kicks xp and xn and part of that charge reaches the filter. Moving the switches below the cascodes (source, switch, cascode, output) keeps the switching nodes off vctrl, at the cost of one cascode for each of the four branches and a new match of the replica.

# cp: charge per cycle at zero phase offset

With both up and dn pulsing for the minimum on-time, the pump delivered several fC per cycle into the filter, which the loop would cancel with a static phase offset of more than 100 ps. Three causes were found in turn.

- up drove its switch through one gate and dn drove its switch directly, so the two switches turned on at different levels of the slow shifter edges. Both inputs now enter identical NAND gates (gated by en and preset) with identical loads, and the switches are driven one or two inverters later, where the edges are sharp.
- The switches first had their wells on VCC, and body effect left xp about 300 mV above vctrl. Wider switches cured that but injected tens of fC per edge. The pMOS switches now have their wells tied to xp, the dump and main switches are the same size so xp and xn stay put when the current is steered, and small switches are used.
- Half-size dummy switches on vctrl, driven in antiphase, take back most of the remaining channel charge.

The residual is about 0.7 fC per cycle at typical, 2 fC at slow and -0.4 fC at fast (pfd and pump testbench, schematic). That is still 30 to 100 ps of static offset against the 15 ps budget, so this note stays open.

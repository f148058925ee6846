# cp: charge per cycle at zero phase offset

With both up and dn pulsing for the minimum on-time, the pump delivers a small charge per cycle into the filter, which the loop cancels with a static phase offset. The switches sit between the cascodes and vctrl, each with a dump switch of the same size into vdump and a half-size dummy on vctrl.

| Switch | Size (W/L, um) | Gate |
|---|---|---|
| MPsw, MPdm, MPswr | 1 / 0.45 | up3, up4, GND |
| MPhf (dummy) | 0.5 / 0.45 | up2 |
| MNsw, MNdm, MNswr | 1.75 / 0.45 | dn2, dn3, VCC |
| MNhf (dummy) | 0.875 / 0.45 | dn3 |

Each main switch turns on one gate before its dump switch turns off, so neither xp nor xn floats while a pulse starts. up4 is a fourth inverter for this purpose. Before it was added, the up dump switch (on up2) turned off one gate before the main switch (on up3) turned on, and xp rose from 1.39 to 1.66 V in that gap and emptied into vctrl.

## Residue and static offset

The charge at zero offset is read on the pfd, pump and filter testbench, which runs the pump from the bias block and the detector from two cml2cmos. The static offset adds the nominal skew of 10 ps, the residue over the 20 uA pump current and 1 % of the on-time. At beta 0.40 it must stay within 7 ps / beta = 17.6 ps.

We traced the residue step by step on a shortened copy of that testbench (zero offset only, typical unless noted). The first row is the full testbench.

| Step | Residue (fC) |
|---|---|
| 2 um pMOS switches, up dump on up2, long reset | 0.86 |
| VCC detector, up dump on up4 | 1.33 |
| pMOS switches 1 um | 0.40 (0.78 at slow) |
| nMOS switches 1.5 um | 0.14 |
| nMOS switches 1.75 um | 0.00 (0.51 at slow, -0.42 at fast) |

The residue falls as the pMOS switches narrow or the nMOS switches widen, about 0.9 fC for each micrometre of pMOS and 0.55 fC for each micrometre of nMOS at typical (0.36 fC for the nMOS at slow). The dummies take back charge only for the time a switch is on, and by themselves add nothing to the charge per cycle.

| Corner | Residue (fC) | On-time (ps) | Static offset (ps) |
|---|---|---|---|
| tt, before (long reset) | 0.86 | 457 | 57.4 |
| tt | -0.00 | 310 | 13.2 |
| slow | 0.48 | 467 | 38.7 |
| fast | -0.41 | 221 | 32.8 |

These figures come from the full testbench (`python3 -m bench.spice bench/blocks/pfd_cp.sp --corner C --cells bias,vctrl_mon,level_up,cml2cmos,pfd,cp,lpf`, schematic).

Typical meets the budget. At slow and fast the residue moves by about half a femtocoulomb in opposite directions. The width knobs move every corner in the same direction, and we found none that narrows the 0.93 fC between slow and fast. A slower turn-off of the dn switch (dn2 pull-down 0.7 um instead of 2 um) does not separate them either: it moved the residue by -1.26 fC at slow and -0.97 fC at fast. Moving the switches below the cascodes (source, switch, cascode, output) keeps the switching nodes off vctrl, at the cost of one cascode for each of the four branches and a new match of the replica. We tried that next.

## Switches below the cascodes

We tried the switches between the sources and the cascodes (source, switch, cascode, vctrl). The dump switch of each side fed a cascode of its own (the same size as the main one) into vdump, the replica took the same order with its switches on, and the dummies on vctrl were removed. The detector was unchanged, so the on-time stayed at 317, 478 and 226 ps. The schematic was not changed, and every variant below ran from a copy of the netlists with the pump edited.

| Variant | pMOS / nMOS switch (um) | Residue tt / slow / fast (fC) | Gain tt / slow / fast |
|---|---|---|---|
| A | 4 / 2 | 2.85 / 2.87 / 2.98 | 0.84 / 0.80 / 0.90 |
| B | 2 / 2 | 0.16 / 1.09 / -0.50 | 0.91 / 0.83 / 0.93 |
| C | 2 / 2, 1 um dummies on xp (up2) and xn (dn3) | 1.00 / 1.57 / not run | 1.04 / 0.88 / not run |
| D | 1.5 / 2, dummies as in C | 0.62 / 1.50 / not run | 1.00 / 0.89 / not run |
| E | 4 / 4 | no operating point / -0.71 / not run | not run / 0.80 / not run |
| F | 4 / 2, 1 uA bleed into xp (from vbp) and out of xn (from iref) | 2.10 / 2.55 / 1.48 | 0.91 / 0.86 / 0.93 |

A at tt and slow and B at slow and fast come from the full pfd, pump and filter testbench. The other figures come from a copy of it that stops after the zero-offset cycle, so their gain is taken from the -100 ps and zero cycles only (fb early). E did not reach the transient at typical, because the operating point failed in the bias block's bandgap.

The cascode does not keep the switch charge off vctrl. It only delays it. At turn-off the pMOS switch kicks xp from 1.98 to 2.26 V (A, tt), and the cascode drains that charge into vctrl through a subthreshold tail that is still 0.1 uA when the next pulse starts, so the cascode never turns off. In A at typical, -5.0 fC flow while up and dn are on and +7.6 fC over the rest of the cycle. The residue is the small difference between the up and dn tails. It moves about 1.35 fC for each micrometre of pMOS switch at typical (0.9 fC with the switches on vctrl) and 0.9 fC at slow. The tails also carry charge into the following cycles, which lowers the gain on the stepped testbench to between 0.80 and 0.93 without dummies.

With 4 um pMOS switches the residue hardly depends on the corner (2.85 to 2.98 fC), but the offset is large and the gain low. Widening the nMOS switches to 4 um moves it by -3.6 fC at slow, about 1.8 fC for each micrometre. A 1 uA bleed through each cascode, meant to keep it conducting so that the kick settles within the pulse, raised the gain only slightly and brought the corner dependence back (1.07 fC between slow and fast). Dummies on xp and xn give the best gain (1.00 to 1.04 at typical) and narrow the spread between typical and slow from 0.93 fC (B) to 0.57 fC (C), which is still more than the 0.48 fC of the present switches.

None of the variants beats the present switches at every corner, so the pump keeps them. The source-side switches would need their kick into xp and xn cancelled to within a few tenths of a femtocoulomb at every corner, and the tail to end within the cycle, before they can close the residue.

## More pump current with a scaled filter

A residue that is a fixed charge costs less phase the larger the pump current, so we raised the current by k = 4 and scaled the filter to keep the loop as it was. The pump's sources, cascodes and replica were built from four units each (80 uA from the same 20 uA iref_cp, mirrored 1:4 from MNref), and the dump follower's tail, pair and mirror from sixteen (160 uA, so it still sources the whole pump current at vctrl = 0.8 V). The filter became R1 = 3 kOhm (rppd, 2 um by 23.15 um), C1 = 240 pF (32 squares of 70 um) and C2 = 6 pF (four squares of 31.6 um), so current times R1 and both time constants are unchanged. The detector, the reference and the replica amplifier were not touched, so the on-time stays at 317, 478 and 226 ps.

| Attempt | pMOS / nMOS switch (um) | Dummies (um) |
|---|---|---|
| 1 | 1 / 1.75 | 0.5 / 0.875 |
| 2 | 2 / 3.5 | 1 / 1.75 |
| 3 | 2 / 4.4 | 1 / 2.2 |

The dump and replica switches are the size of the main switches in every attempt.

| Attempt | Residue tt / slow / fast (fC) | Residue over 80 uA (ps) | Static offset (ps) | Gain, fb late / fb early |
|---|---|---|---|---|
| 20 uA pump | 0.00 / 0.48 / -0.45 | 0.0 / 24.0 / -22.5 (over 20 uA) | 13.2 / 38.9 / 34.7 | 1.09 / 1.11, 1.01 / 0.99, 1.22 / 1.16 |
| 1 | 3.10 / 0.18 / 1.36 | 38.8 / 2.3 / 17.0 | 51.9 / 17.1 / 29.3 | 1.08 / 1.10, 0.89 / 0.95, 1.19 / 1.18 |
| 2 | 1.61 / 3.31 / 0.11 | 20.1 / 41.4 / 1.3 | 33.3 / 56.2 / 13.6 | 1.10 / 1.10, 1.00 / 1.00, 1.21 / 1.18 |
| 3 | 1.42 / 3.37 / -0.17 | 17.7 / 42.1 / -2.1 | 30.9 / 56.9 / 14.4 | 1.10 / 1.10, 1.00 / 1.00, 1.21 / 1.21 |

The static offset is the sum of the 10 ps skew, the residue over the nominal pump current and 1 % of the on-time, against 17.6 ps (and 25 ps for the lock test's mean). The gain is the charge against 80 uA times the offset, from the -100, 0 and +100 ps cycles. Every figure comes from the pfd, pump and filter testbench on the schematic, run on a copy of the netlists of each attempt (`python3 -m bench.spice bench/blocks/pfd_cp.sp --corner C --cells bias,vctrl_mon,level_up,cml2cmos,pfd,cp,lpf` with APPREL_NETLISTS set to that copy). The runs of attempts 1 and 2 took their gain and offset against 20 uA, and the figures above are those divided by four.

In attempt 1 the 1 um pMOS switch could not carry 80 uA. At tt xp sat at 2.24 V with vctrl at 1.25 V, so the switch dropped 1 V and the up cascode was left in triode (0.08 V across it, p1 at 2.32 V). That pump has no output range, and its small residue at slow is a property of that state. Doubling both switches (attempt 2) gives the pump its range back, as the cp testbench shows for attempt 3 below. Its offsets, in picoseconds of pump time, are those of the 20 uA pump moved by +17 to +24 ps, and the spread between slow and fast is 40 ps, against 47 ps at 20 uA. Widening the nMOS switches by 0.9 um (attempt 3) moved the residue by -0.19 fC at tt, -0.28 fC at fast and +0.06 fC at slow, while at 20 uA the same knob lowered it by about 0.55 fC per micrometre at tt and 0.36 fC at slow.

The residue that differs between the corners therefore grows with the pump current. It behaves as a difference between the conduction windows of the up and dn switches, not as a fixed switch charge, and more current does not reduce it in picoseconds. With the 1 um switches at 80 uA the half-VCC window of up3 was 388 ps and that of dn2 368 ps at tt (276 and 264 ps at fast), while up and dn at the pump's inputs were equal (a copy of the testbench with fb on ref's edges throughout and the pump's nodes saved, which gave the same residue to within 0.05 fC). None of the three attempts meets 17.6 ps at every corner, and none meets the 25 ps of the lock test at every corner, so the pump keeps its 20 uA, its switches and its filter. The corner spread has to come out of the switch drive, whose up and dn conduction windows must match within a few picoseconds at every corner. Only the charge left after that would be divided by more current.

The pump of attempt 3 was also run on the cp testbench (`python3 -m bench.spice bench/blocks/cp.sp --corner C --cells bias,vctrl_mon,level_up,cp,lpf` on its netlists, schematic). Its output range holds. The up and dn currents stay within 0.25 % of their value from 0.8 to 1.7 V at every corner, and vdump and vrep end within 5 mV of vctrl. The preset does not hold. The preset switches and vctrl_mon now charge four times the capacitance, so at slow C1 is still 37.6 mV from vmid at the end of the 640 ns preset, and the cold pump's vctrl is at 1.102 V against vmid 1.260 V at 8 us.

| Corner | Up / dn at 0.8 to 1.7 V (uA) | Follower source at 0.8 V (uA) | Settled after preset (ns) | Preset error at the end of preset (mV) |
|---|---|---|---|---|
| tt | 80.7 to 80.9 | 104 | 2102 | 3.5 |
| slow | 72.6 to 72.7 | 95 | 2845 | 37.6 |
| fast | 89.9 to 90.1 | 125 | 1538 | 0.5 |
| slow, 20 uA pump | 18.14 to 18.17 | 24 | 1118 | 0.13 |

The filter's MIM grows from 0.041 mm2 (C1 39,930 um2 and C2 1,000 um2) to 0.164 mm2 (159,710 and 3,990 um2). From the device sizes, the pump draws 240 uA more from VCC at tt (60 uA each in the main branch and the replica, 120 uA in the follower's tail), 0.60 mW at 2.5 V, which was not simulated on its own.

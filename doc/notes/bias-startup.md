# bias: start-up

The core (Q1, Q2, the pMOS sources on vpc and the amplifier driving MNx) has a second stable state with no current, so a start-up circuit must push it out of that state and then let go completely.

The start-up is now current-mode and drives the amplifier output instead of vpc. MPs, a long sg13_hv_pmos switched on by the enable, sources a few uA into the diode MNsd. MNst mirrors that current into the pMOS diode MPsd, and MPso pushes twice the result into oa2, which turns MNx on and draws current through every source on vpc. MNs mirrors the core current (from vbn) at twice MNd and takes the current of MPs away from MNsd. The injection therefore fades as the core current rises and stops once the core carries about half of its final current. At the settled point MNs is in triode and st sits within 60 mV of ground.

| Device | Size (W/L, um) | Role |
|---|---|---|
| MPs | 1/8 | start-up current, 3.7 to 8.5 uA over corners and temperature |
| MNsd, MNst | 2/2 each | st diode and its 1:1 mirror |
| MPsd, MPso | 2/2, 2 x 2/2 | pMOS mirror into oa2, gain 2 |
| MNs | 4/1 | release, twice MNd |

## Results

Start time is counted from en at VDD until vbg and ib_vco both stay within 1 % of their values at 9.9 us (bias testbench, schematic, `python3 -m bench.spice bench/blocks/bias.sp --corner C --cells bias`).

| Corner | Temperature (C) | Start (us) | Peak start-up current (uA) | Left over (nA) | ib_vco (uA) | vbg (V) |
|---|---|---|---|---|---|---|
| tt | -40 | 0.93 | 6.85 | < 0.001 | 50.72 | 1.049 |
| tt | 27 | 0.79 | 5.78 | < 0.001 | 50.42 | 1.053 |
| tt | 125 | 0.71 | 4.57 | 0.011 | 49.46 | 1.053 |
| slow | -40 | 1.15 | 5.41 | < 0.001 | 46.33 | 1.054 |
| slow | 27 | 0.99 | 4.56 | < 0.001 | 46.11 | 1.059 |
| slow | 125 | 0.90 | 3.67 | 0.004 | 45.32 | 1.061 |
| fast | -40 | 0.76 | 8.45 | < 0.001 | 56.16 | 1.046 |
| fast | 27 | 0.63 | 6.97 | < 0.001 | 55.77 | 1.048 |
| fast | 125 | 0.57 | 5.57 | 0.030 | 54.65 | 1.047 |

The output currents are those of the previous start-up within 0.01 uA at typical, and the VCC current rises by 5 uA (0.969 to 0.974 mA at 27 C) because MPs keeps running into MNs.

## What failed

- The first start-up was released once the unit HBT's Vbe rose above a threshold. At fast and -40 C that Vbe exceeds the threshold at a few nA, so the bias stuck with vbg at 0.71 V and no output current.
- The next one pulled vpc down through MNst (1/1 um, its gate pulled to VCC by a sub-uA pMOS) until a mirror of the core current pulled st low. At slow the pull was hard enough to stop the transient with a time step too small in Q1 at 1.61 us, 10 ns after en. A weaker MNst finished, but vbg was only 0.41 V at 3 us and 1.06 V at 8 us. MNs took the sub-uA start current away at a small fraction of the core current, so the start-up let go early and left the amplifier to slew Cc (1 pF) from its own tail current of about 1 uA. The start took 2.7 us at typical.
- A current-mode start-up that still pulled vpc finished at every corner, but vbg took 1.5 us at typical and 2.0 us at slow to settle within 1 %, again limited by the slew of oa2. Driving oa2 directly removed that wait.

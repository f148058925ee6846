# ctr against the realignment null

ctr marks the instant at which stage 0 of the ring should cross when it sits on the realignment null. It
passes through the same ring_buf, cml_dff and cml2cmos as the ring's retimed edge, so any difference
between ctr and the null reaches the detector as skew.

## What failed

With realignment on both of stage 0's tails the null lay about 55 ps after the pulse centre, so ctr was
taken from a second replica stage (d2) through a dummy of the pulse AND. The one-polarity realignment
moved the null to the other side of the pulse centre. Stage 0's rising crossing now sits 6 to 28 ps
before the centre (see the note on one-polarity realignment), and the d2 tap would have put ctr about
80 ps late.

## Fix

The dummy AND is now driven by the reference itself, so ctr copies the pulse's rising edge without its
output followers. The second replica stage served only ctr and was removed. Its input pair had loaded the
first stage, so the first stage's tails were cut from 173 to 150 uA and its loads raised to 7.6 um of
rppd to keep the pulse width and the 300 mV swing.

| Corner | Pulse width (ps) | ctr after pulse centre (ps) | Peak rl_p - rl_n (V) |
|---|---|---|---|
| tt | 54.7 | -19.8 | 0.18 |
| slow | 72.9 | -26.8 | 0.21 |
| fast | 42.0 | -15.3 | 0.16 |

These are schematic figures from the rl_pulsegen testbench (`python3 -m bench.spice
bench/blocks/rl_pulsegen.sp --cells ref_buf,rl_pulsegen,ring_buf,cml_dff --corner CORNER`), with ref_buf
in front and the replica ring_buf and cml_dff on ctr. The null's position against the pulse centre is
measured on the ring bench, so the skew at the detector is the difference of the two tables.

# One band search for the logic and the model

The sequencer reads VCTRL through a 5-bit SAR on vctrl_mon's ladder. The comparator decides high only with VCTRL above the tap, so a read gives the highest tap below VCTRL. A binary search from band 16 keeps a bit while the read is below the centre code (15, 1.25 V). The fifth band read is then compared with its neighbour on the side VCTRL points to, and the neighbour is taken only when the middle of its code step lies strictly nearer 1.25 V. The result is accepted for codes 10 to 19, so VCTRL from 1.05 to 1.45 V.

## What failed

The model's calibration was its own version of the search, and the logic's testbench closed its loops around a plant of its own. The three did not agree:

- The model kept a bit for reads at or below 1.25 V, so the threshold of its search lay at 1.29 V, where the sequencer's lies at 1.25 V.
- The model compared its final candidates by the tap itself rather than the middle of the code step, broke ties towards the lower band, and took its neighbour from the binary result rather than from the last band read.
- The model accepted reads up to 1.45 V, one code more than the sequencer's window registers.
- The model's loss-of-lock limits were 0.70 and 1.80 V, where the ladder has no taps. The sequencer compares with codes 1 and 29 (0.69 and 1.81 V).
- The testbench's plant had its own ladder step, pump current, pe_big window and strength tables.

On the committed fits, the two searches picked different bands at 3 of the 81 pairs of corner, N from 24 to 32 and temperature at -40, 27 and 125 C:

| Corner | N | Temperature | Previous model search | Sequencer's search |
|---|---|---|---|---|
| slow | 26 | 125 C | band 8, settles at 1.327 V | band 7, settles at 1.181 V |
| fast | 24 | -40 C | band 26, 1.302 V | band 25, 1.195 V |
| fast | 25 | 125 C | band 22, 1.299 V | band 21, 1.182 V |

Each pair is a near tie of the two candidates. All six picks were accepted.

## Fix

The model's band search now replays the sequencer's steps on the SAR code of each band's settled VCTRL, with the same threshold, neighbour, tie rule and window codes. The ladder, window, loss-limit, sequence and lock constants are defined once in the model's logic module, and a pytest compares them with the RTL's localparams and register reset values. The model's loss-of-lock limits are now the ladder's taps, 0.69 and 1.81 V, which is what the logic can compare against. The logic's testbench steps the model's own analog top on each corner's fit, and each lock case checks that the logic picks the band of the model's search.

A Python run of the analog top through the search's preset and run cycles (64 and 512) left every band's VCTRL within 0.05 mV of the model's settled value at all three fits and N = 24, 28 and 32, and the search on those reads picked the same band as the search on the settled values at all nine.

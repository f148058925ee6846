# Realignment pulse width

The pulse is the output of the pulse path's quarter ring stage (d0, see the note on ctr) AND its inverse delayed by one more stage (d1). d1 has a signal pair and a cross-coupled pair on separate tails in the ring's 3 to 1 ratio, at 150 uA in all with 2.0 kOhm loads, biased from the bandgap, so the width does not follow the band. d0 drives the upper pair of the AND directly. d1 reaches the lower pair through a pair of light followers, and their delay adds to the stage delay, so one stage is enough for the width. The AND drives the ring's realignment bases through followers of 150 uA each.

## What failed

- With two stages of 0.16 mA and the followers on the reference side, the pulse was 87 ps wide at typical.
- With one such stage and the followers still on the reference side, the follower delay came off the width, which fell to 35 ps with a peak of only 80 mV.

## Fix

The followers moved to the delayed side, the stage current rose to 173 uA and the estimated wire on the stage outputs is 6 fF per side. When the second replica stage that fed ctr was removed, its input pair no longer loaded this stage, and the current went back to 150 uA with longer loads to keep the width.

| Corner | Width (ps) | Peak rl_p - rl_n (V) |
|---|---|---|
| tt | 55 | 0.18 |
| slow | 73 | 0.21 |
| fast | 42 | 0.16 |

Figures are from the rl_pulsegen testbench on the schematic, with 30 fF per side on rl. The peak stays below the 0.25 V of the earlier design, because the output followers now run at half the current and the pulse is shorter than their slope into 30 fF. If the ring's strength calibration assumed the old amplitude, it must be repeated with this pulse.

## Driven through the replica stage

With d0 in front, the AND and d1 see d0's slower edge in place of the reference buffer's. On the testbench at typical (ring near 3.2 GHz, settled vco_vi) the width went from 54.9 to 53.3 ps, the peak stayed at 0.189 V, and the pulse comes 46 ps later after the reference (64.3 ps against 18.4 ps).

| Corner | Width (ps) | Peak rl_p - rl_n (V) | Reference to pulse (ps) | ctr after the pulse centre (ps) | Supply current (mA) |
|---|---|---|---|---|---|
| tt | 53.3 | 0.189 | 64.3 | -25.7 | 1.57 |
| slow | 74.8 | 0.190 | 82.3 | -31.9 | 1.37 |
| fast | 39.2 | 0.183 | 52.0 | -22.2 | 1.83 |

These come from `python3 -m bench.spice bench/blocks/rl_pulsegen.sp --corner CORNER --cells ref_buf,rl_pulsegen,ring_buf,cml_dff,cml2cmos,bias,ring_vco,vco_vi,level_up,lpf` on the schematic (runs/pulse/tb2_tt, runs/pulse/decks/rl_pulsegen_slow and _fast). The model takes the pulse from this testbench, so its beta follows the new record, and the strength trim's fit must be repeated with it. The table above came from the testbench before its ring was biased (see the note on ctr), with 30 fF in place of the ring's realignment pairs.

## Clear

The clear comes from a pair on the reference whose emitters are tied by a 60 fF capacitor and whose sides keep 25 uA each. When the reference falls, the rising side carries both currents until the capacitor has swung by twice the input swing, which gives 1.2 ns at typical (0.9 ns at fast, 1.5 ns at slow) with clr_p 0.4 V above clr_n. Between edges both outputs sit 0.2 V below VCC, and after the rising edge the clear is driven the other way, which only holds it released.

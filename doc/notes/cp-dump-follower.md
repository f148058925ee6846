# cp: dump follower and enable from cold

While up or dn is off, its current is steered into vdump, which a unity-gain follower holds at vctrl. With both off, the up current flows in and the dn current flows out, so the follower only supplies their difference. That difference is the whole 20 uA whenever the replica loop has not yet set vbp, which is the case after power-up and after every large preset step.

The follower had a 10 uA tail (MNt2, half of the iref diode), so it could source at most 10 uA into its 1.9 pF, and only 6.5 uA at vctrl = 0.8 V, where its tail leaves saturation. We now build the tail, the nMOS pair and the pMOS mirror from four units each. Every device keeps its current density, so the operating point and the headroom are unchanged and the drive is four times larger. The follower draws 30 uA more from VCC (75 uW at typical).

## Drive

vdump of a second pump is held 200 mV below or above its vctrl, and the current that the follower and the idle pump give into that node is read (cp testbench, schematic, `python3 -m bench.spice bench/blocks/cp.sp --corner C --cells bias,vctrl_mon,level_up,cp,lpf`).

| Corner | Source at vctrl 0.8 / 1.25 / 1.7 V (uA) | Sink at 0.8 / 1.25 / 1.7 V (uA) |
|---|---|---|
| tt, before | 6.5 / 10.0 / 10.2 | 9.5 / 10.1 / 10.4 |
| tt | 26.0 / 40.0 / 40.8 | 38.0 / 40.4 / 41.4 |
| slow | 23.8 / 33.5 / 33.9 | 31.7 / 33.8 / 35.6 |
| fast | 31.3 / 46.0 / 47.0 | 44.1 / 46.4 / 47.6 |

## Enable from cold

The testbench follows the sequencer. The filter starts discharged and the pump's own bias block off, the bias block is enabled at 1.5 us, preset rises at 5 us and en rises 640 ns (64 reference cycles) later, both through level_up. vmid comes from vctrl_mon at code 15. The settling time is taken when vdump and vrep both stay within 5 mV of vctrl.

| Corner | Settled after preset (ns) | Settled after en (ns) | vctrl at 8 us (V) |
|---|---|---|---|
| tt | 650 | 10 | 1.252 |
| slow | 1118 | 478 | 1.262 |
| fast | 470 | 0 (settled before en) | 1.244 |

These come from the cp testbench with the present switches (`python3 -m bench.spice bench/blocks/cp.sp --corner C --cells bias,vctrl_mon,level_up,cp,lpf`, schematic). The previous revision (2 um pMOS and 1 um nMOS switches, supplies ramped from zero) settled 750 ns after preset at typical and 957 ns at slow, and had no fast figure.

The preset switches move vctrl from 0 V to vmid in about 700 ns through the filter's 60 pF. Below about 1.0 V the nMOS pairs of the follower and the replica amplifier run out of headroom, so vdump and vrep stay up to 0.7 V below vctrl. vdump catches up as soon as vctrl passes 1.0 V, and vrep settles about 250 ns later at typical. en has no effect on the switches while preset is high, so the wait that the sequencer needs is set by the preset and is counted from its rising edge.

## Fast corner operating point

The testbench first ramped VCCT and VDDT from zero, so the transient's blocks sat unpowered in the operating point. At fast (-40 C) that operating point had no solution: gmin and source stepping failed on the powered bandgap of the DC part after several minutes, and the run never reached the transient. Without the unpowered blocks the same operating point converged at once. VCCT and VDDT are now up from the start, and the cold pump starts with its bias block off and its filter discharged, which is the state the sequencer leaves it in at 1.5 us. The whole testbench now runs at fast in about 5 minutes.

# ring_vco: hv nMOS tail sinks

The npn tails with emitter degeneration were replaced by sg13_hv_nmos sinks mirrored from diodes on isig and icc. The tail nodes sit near 1.5 V at every corner, so the sinks keep at least 0.8 V of Vds, and the switching pairs see at most 1.0 V of Vce at the fast corner. Each strength unit of stage 0 is now one sink with two switches that steer it either to the realignment pair (bit set) or back to the tail (bit clear).

Our first sinks used the same 2/0.5 um unit for both tails, with 46 units per tail against a 6-unit diode.

- The stage current came out 13 % high. The diode sits at 0.83 V and the sinks at 1.5 V, so channel-length modulation adds to the ratio. We use a 7-unit diode.
- Band 16 then ran 2.4 % fast and KVCO fell from 0.62 to 0.54 GHz/V. With 1 um units in both tails the band ran 4.5 % slow instead. The drain junctions load the tail nodes, and their effect on frequency comes mostly from the signal tails.

The signal tails keep the 2 um unit (46 per tail) and the cross-coupled tails use a 1 um unit (48 per tail, because the narrow unit carries less). That put the centre frequencies within 1.3 % of the bipolar tails, but KVCO stayed 6 % low and the fine range of band 0 fell to 14.4 %. We raised the steering gain of vco_vi by 10 % (MNF1 and MPF3 are 1.1 times their references), which moves only the low end of the VCTRL window.

| Figure (tt) | npn tails | hv nMOS tails |
|---|---|---|
| Band 0 at VCTRL 0.80 / 1.70 V (GHz) | 4.410 / 5.096 | 4.393 / 5.101 |
| Band 31 at VCTRL 0.80 / 1.70 V (GHz) | 1.653 / 2.049 | 1.620 / 2.027 |
| beta at code 2 / 8 / 15 | 0.128 / 0.255 / 0.408 | 0.112 / 0.255 / 0.422 |
| Null after pulse centre at code 2 / 8 / 15 (ps) | 61 / 52 / 48 | 66 / 55 / 53 |

The null moved 3 to 5 ps later, so the detector alignment must use the new values. Code 2 gives 12 % less correction than before. Narrowing the switches on the realignment side (lighter erl_s node) did not change it.

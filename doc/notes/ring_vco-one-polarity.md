# ring_vco: one-polarity realignment

## Circuit

Realignment injects current into one output of stage 0 only. A pair of its own (QIA, QIB) takes the strength-weighted current, four binary units mirrored from isig (MUI0 to MUI3, 8 um wide, four times the 2 um tail finger, switched by MQI0 to MQI3 from rs0 to rs3). While rl_p is high, QIA pulls the current out of ph0n through the cascode QKA. Between pulses, QIB returns it to VCC through the dump diode QDX, so the DAC draws the same current with or without a pulse. QKB and QIC repeat QKA and QIA on ph0p, so both outputs see the same collector load. Stage 0's own tails are 46 and 48 units, the same as the other stages'.

The cascode base (vcas) sits one swing below VCC (RCB, 10 kOhm of rppd carrying two tail units), so QKA and QIA share the 1.4 V between ph0n's low level and the pair's emitters. Each cascode carries one tail unit of bleed (MBA, MBB) to keep its emitter at the conducting level between pulses. The bleed enters ph0p and ph0n alike, so it only shifts the common mode.

| Device | Size | Reason |
|---|---|---|
| MUI0 to MUI3 | w = 8 um, l = 0.5 um, m = 1, 2, 4, 8 | unit of 34 uA at 1.25 V, beta 0.20 at code 8 |
| MQI0 to MQI3 | w = 8 um, l = 0.45 um, m = 1, 2, 4, 8 | switch scaled with its unit |
| QIA, QIB, QKA, QKB, QIC | npn13G2, Nx = 1 | 0.5 mA at code 15, below peak fT current |
| RCB, MUB | 10 kOhm, two tail units | unchanged |
| MBA, MBB | one tail unit | unchanged |

The DAC draws 34 uA a code step at band 13 and 1.25 V (supply current against code 0: 0.273 mA at code 8, 0.510 mA at code 15, which is 0.68 mW and 1.28 mW from the 2.5 V supply). The unit follows isig, so it scales with VCTRL like the tails.

## Measurement

We replay the pulse that rl_pulsegen makes at typical (fed by ref_buf, second pulse of its own testbench, 54.7 ps wide, 0.18 V peak, ctr crossing 19.8 ps before the pulse centre) through 50 Ohm into rl_p and rl_n. ph0 (retimer clock), ph1 (prescaler) and ph3 (output) each drive a ring_buf, and ph2 carries only its wire load. One pulse is placed at each of 16 positions over one ring period, and the shift of the ring's edges four periods later is compared with a free run. This gives the stable point, the hold range and the count of stable points. A second sweep of nine pulses 2 ps apart around the stable point gives the slopes.

Positions are measured from ph0's rising crossing to the pulse centre at the ring's inputs. A pulse that lands later than the stable point delays the ring, so the error e moves to (1 - beta) e each pulse. Around the stable point the correction curve is concave, and its slope falls steadily with position (at code 8 from 0.26 to 0.12 over 16 ps). We therefore fit a straight line to the samples on each side of the zero and take beta as the mean of the two slopes. The slope between the two samples that bracket the zero agrees with this mean to within 0.02.

## Results

Band 13 with VCTRL at 1.2827 V (2.80 GHz, period 356.8 ps), typical:

| Code | beta (before / after / mean) | ph0 rising crossing before the pulse centre (ps) | Hold range, early / late (ps) | Stable points a period |
|---|---|---|---|---|
| 2 | 0.083 / 0.045 / 0.064 | 11.8 | 3.2 / 2.9 | 1 |
| 8 | 0.255 / 0.149 / 0.202 | 24.5 | 16.6 / 17.1 | 1 |
| 15 | 0.377 / 0.239 / 0.308 | 25.0 | 30.5 / 35.6 | 1 |

Code 8 across the range:

| N | Band, VCTRL | beta (before / after / mean) | ph0 rising crossing before the pulse centre (ps) |
|---|---|---|---|
| 24 | 18, 1.2719 V | 0.218 / 0.128 / 0.173 | 28.1 |
| 28 | 13, 1.2827 V | 0.255 / 0.149 / 0.202 | 24.5 |
| 32 | 9, 1.2790 V | 0.267 / 0.152 / 0.210 | 22.0 |

All figures come from the schematic at typical, from `bench.ring.beta("tt", BAND, VCTRL, CODE, "runs/ring2/TAG/cCODE", shape=SHAPE)` with SHAPE from `bench.ring.pulse_shape("tt", "runs/ring2/pulse")` (run by `python3 -m runs.ring2.table BAND VCTRL TAG CODES`). The bands and VCTRL for N = 24 and 32 come from `bench.ring.choose_band` and `bench.ring.find_vctrl` at code 0 (`runs/ring2/band2.4`, `runs/ring2/band3.2`).

Code 8 falls about 12 % short of the 0.23 that the loop wants, and the codes span 0.064 to 0.31 rather than 0.08 to 0.40. Beta grows a little slower than the code (0.032 a step at code 2, 0.025 at code 8, 0.021 at code 15), while the hold range grows faster than the code at the low end, so a loop model should take beta from this table rather than scale it with the code. A trial with 9 um units (runs/ring2/w9, code 8, pulses 2 ps apart from 14 to 30 ps) gave a slope of 0.216 across the samples that bracket the zero, against 0.205 with 8 um (runs/ring2/n28/c8/fine). Beta therefore rises more slowly than the unit, and about 10 um would be needed for 0.23. That sizing has not been measured.

The stable point moves by 13 ps between codes 2 and 8 and by 0.6 ps between codes 8 and 15. Because ctr is a fixed replica, this movement appears as skew at the detector. Codes 8 to 15 keep it within 1 ps, and the codes between 2 and 8 have not been measured yet. At code 8 the stable point also moves by 6 ps across N (28.1 ps at N = 24, 22.0 ps at N = 32), while beta stays between 0.17 and 0.21.

## What failed before

The earlier circuit diverted the same fraction from both of stage 0's tails. Both outputs rose together, so a rising and a falling crossing were held alike. The ring then had two stable points a period and could settle with the wrong polarity on the detector's null (from a +100 ps step at N = 28, it settled at +157 ps at the detector).

The first version of the new circuit had no bleed. Its cascode emitter floated up between pulses, and the first 5 to 10 fC of every pulse went into pulling that node down. The correction then grew much faster than the current. The bleed removes this dead charge.

The first sizing with bleed used units half as wide (4 um, so half the present current). With the earlier pulse (56 ps) and the retimer load on ph2, beta taken across the two samples that bracket the zero was 0.035, 0.067 and 0.135 at codes 2, 8 and 15, and the hold range at code 8 was 10 ps early and 9 ps late. The curve was sampled only every 22 ps, which hid how much it bends at the stable point (at code 8, slope 0.24 before and 0.07 after). Doubling the unit width and fitting the slopes from the fine sweep gives the figures above.

## Stable point

The stable point lies just after ph0's rising crossing, not a quarter period after it. The cross-coupled pairs latch stage 0 soon after each crossing, and the injection then moves the edge very little. The correction therefore changes sign shortly after each transition, not at the peak of stage 0's swing. The retimer clock is taken from ph0, which crosses nearest the stable point.

## Frequency and headroom

| Figure (band 13, VCTRL 1.25 V) | Value |
|---|---|
| Frequency, code 0, typical (GHz) | 2.7826 (first sizing 2.7815) |
| Least Vce, code 15, typical (V) | 0.568 (QC2B) |
| Least Vce, code 15, fast corner (V) | 0.610 (QIA) |
| Least Vce of any device, code 0, typical (V) | 0.132 (QIA, idle) |

The ring starts from the testbench's kick at codes 0, 8 and 15 and runs at 2.7826, 2.7825 and 2.7825 GHz. Figures come from `bench.ring.run` and `bench.ring.vce_range` (runs/ring2/checks, run by `python3 -m runs.ring2.checks`).

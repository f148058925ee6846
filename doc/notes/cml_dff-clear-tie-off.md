# cml_dff clear and its tie-offs

The clear of cml_dff is asynchronous. Both clear inputs pass through followers, and the clr_p follower carries an extra 0.15 V drop, so the clear pair switches only when clr_p is more than 0.15 V above clr_n. The pair drives a follower that feeds one extra transistor beside each latch's clock pair. When the clear is asserted that transistor takes the whole latch tail and pulls m_p and q_p low through a cascode, whatever the clock does. The clock followers sit 0.15 V below the clear follower, so an asserted clear always wins against the high clock side.

## What failed

- Our first plan tied the unused clears to GND and VCC, and the replica's d_n to GND. Any base tied to GND whose collector sits at VCC sees a reverse Vbe plus a Vce that add up to VCC. At the fast corner that is 2.625 V, more than the 1 V reverse Vbe and 1.6 V Vce together allow, so no GND tie can be made safe.
- The first clear transistor had its collector straight on the latch output, which put 1.8 to 2.0 V across it while off.
- The first offset came from a 2 kOhm resistor in one emitter of the clear pair. With both inputs tied to VCC it left the clear level only 47 mV below the clock while the clock crossed, so the tied feedback copies and the driven replica saw different leakage into the latches.

## Fix

- The clear is differential with a 0.15 V offset ahead of the pair, so both clear inputs of the feedback copies are tied to VCC. A tied copy and a released replica then hold the clear level within a few millivolts of each other, 0.12 V below the crossing clock at every corner.
- The replica's d_p is tied to VCC and its d_n to its own clr_p. clr_p is a CML low except during the clear pulse, when the clear overrides the data anyway.
- Each clear transistor drives its latch output through a cascode whose base is at VCC. A 10 uA bleed keeps the idle cascode's emitter defined, which lowers m_p and q_p by about 7 mV in every copy alike.

| Copy | d_p | d_n | clr_p | clr_n |
|---|---|---|---|---|
| Retimed by the prescaler | CML data | CML data | VCC | VCC |
| Retimed by the ring | CML data | CML data | VCC | VCC |
| Reference replica | VCC | clr_p of the same copy | rl_pulsegen clr_p | rl_pulsegen clr_n |

The cml_dff testbench runs both tie-offs. It prints the largest Vce of the clear devices and their tails, and the margin between the tied clear level and the clock (tied_clear_margin_v). The worst Vce at the fast corner is 1.45 V (schematic).

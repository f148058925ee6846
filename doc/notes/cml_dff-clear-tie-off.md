# cml_dff clear and its tie-offs

The clear of cml_dff is asynchronous and acts on the slave latch only. A third device beside the slave's clock pair takes the slave tail while the clear is asserted and pulls q_p low through a cascode whose base is at VCC. Its base comes from a follower on the collector of a clear pair, in which clr_n has two emitters and clr_p one. With equal inputs the clr_n side carries two thirds of the pair current, so the clear stays released. It is asserted only when clr_p sits well above clr_n.

Clearing the slave alone is enough for the replica. The clear arrives after the reference's falling edge, and ctr falls within it, so the slave is holding when the clear is released. The master meanwhile follows D, which is high again before the next ctr edge.

| Copy | d_p | d_n | clr_p | clr_n |
|---|---|---|---|---|
| Retimed by the prescaler | CML data | CML data | VCC | VCC |
| Retimed by the ring | CML data | CML data | VCC | VCC |
| Reference replica | VCC | clr_p of the same copy | rl_pulsegen clr_p | rl_pulsegen clr_n |

Between clear pulses rl_pulsegen holds clr_p and clr_n equal, 0.2 V below VCC. A tied copy and an idle replica therefore split the clear pair current in the same ratio and leave the clear device with the same leakage.

## What failed

- Our first plan tied the unused clears to GND and VCC, and the replica's d_n to GND. Any base tied to GND whose collector sits at VCC sees a reverse Vbe plus a Vce that add up to VCC. At the fast corner that is 2.625 V, more than the 1 V reverse Vbe and 1.6 V Vce together allow, so no GND tie can be made safe.
- The first clear device had its collector straight on the latch output, which put 1.8 to 2.0 V across it while off.
- In the first low-power version the clr_n side had eight emitters and an 11 kOhm load. At the slow corner its collector dropped 0.6 V below its base, so it saturated, and the clear level rose with a 300 ps time constant. A 300 ps clear pulse ended before the slave had flipped.

## Fix

- Every unused input is tied to VCC, and d_n of the replica goes to its own clr_p.
- The cascode on the clear device keeps its Vce near one Vbe. A 5 uA bleed keeps the idle cascode emitter defined.
- The clr_n side has two emitters, the pair runs at 50 uA into a 0.3 V load, and rl_pulsegen now makes a clear of about 1 ns (0.9 ns at fast, 1.5 ns at slow).
- The clear follower runs at 5 uA and the clock followers at 65 uA, so the asserted clear sits about 0.1 V above the high clock. Three emitters on the clear device add a little more. A released clear sits at least 0.2 V below the crossing clock.

The testbench drives the replica copy with rl_pulsegen's clear levels and prints the margins (tied_clear_margin_v, asserted_clear_margin_v) and the Vce of the clear devices.

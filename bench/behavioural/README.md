# Behavioural blocks

These subcircuits stand in for the 17 blocks so that the loop deck, its presets and its measurements can be debugged before the transistor blocks exist. They are bench aids and never part of the signed-off loop. Each file holds one `.subckt` with exactly the ports of the block, in the same order, so a behavioural file and the netlist in build/ can replace each other one for one.

The models use B sources, linear controlled sources, ideal lossless lines for delays, and ideal R and C. They follow the team's signal levels:

- CML is VCC high and VCC - 0.3 V low, and rl_p/rl_n sit at VCC - 0.85 V and VCC - 1.15 V.
- CMOS outputs swing 0 to VDD, and VCC logic 0 to VCC.
- Every `ibias` input sinks its 50 uA through 16 kOhm (0.8 V), and the pump's `iref` sinks 20 uA through 40 kOhm.
- Each block draws its share of the power budget from its supplies as a constant current.

## Blocks

| Block | Behaviour | Timing |
|---|---|---|
| ring_vco | Phase model, f = f0(band) (1 + (0.6/2.8) (V(isig) - 1.25)), bands 3% apart, band 16 at 2.8 GHz. Eight CML phases 45 degrees apart with about 20 ps edges. Realignment takes beta = 0.08 + 0.32 code/15 of the stage 0 error against the pulse centre, and code 0 turns it off | The correction lands within about 30 ps after the pulse |
| vco_vi | isig carries VCTRL and icc carries VCC - VCTRL, each through 1 Ohm | |
| ref_buf | 1.2 V CMOS in, CML out | 30 ps |
| rl_pulsegen | Pulse from 20 to 80 ps after the ref_p crossing, ctr rising at 50 ps, clr high from 1.0 to 1.3 ns after the falling crossing | |
| ring_buf, out_buf | CML buffers | 20 ps, 30 ps |
| cml_dff | Rising-edge flop, cleared while clr_p is 0.15 V above clr_n, as in the transistor flop | 40 ps from clock to q |
| presc45 | Divides by 4, or by 5 when mc is high, with mc sampled once per output cycle | 40 ps from clock to out |
| swallow_cnt | N = 4P + S with P = 6 + p code and S = s code. tc is high for one clk cycle of every P and mc for the first S | 100 ps from clk |
| cml2cmos, cmos2cml | Level conversion | 50 ps |
| pfd | Tri-state detector with up and dn at 0/VCC. pe_big is set when the error exceeds 150 ps and holds until the next comparison ends | 100 ps reset delay |
| cp | 20 uA pump that copies iref, gated by en. Preset connects vctrl and c1 to vpre through 100 Ohm | |
| lpf | R1 = 12 kOhm, C1 = 60 pF, C2 = 1.5 pF | |
| vctrl_mon | vmid = 1.25 V, tap = 0.65 + 1.2 code/31 V, cmp high when VCTRL is above the tap | |
| bias | 50 uA outputs and a 20 uA iref_cp from VCC, vbg = 1.2 V, all off with en low | |
| level_up | outN = VCC when inN is above VDD/2 | |

## Ring and divider stand-in for the split run

`ring_divider.spice` replaces the ring, its buffers, the prescaler, the swallow counter and both
retiming flops in the loop bench's settling runs. It keeps the ports that the rest of the loop sees
(isig, icc, vctrl, rl_p, rl_n and the retimed feedback fbq_p/fbq_n), so the transistor pfd, cp, lpf,
vco_vi, vctrl_mon, bias, ref_buf, rl_pulsegen and the cml2cmos converters stay in place. It has no
phase outputs, so the time step follows the reference path and the pump rather than the ring.

The ring is a phase integrator. Its frequency is f = centre + gain (VCTRL - vnominal), where the bench
takes centre from the loop's own open run at vnominal and the gain from two ring bench runs 10 mV either
side of it. The retimed feedback edge follows the ring's rising crossing by `delay`, once every `ratio`
ring cycles, with the polarity that drives fb_pfd's rising edge.

Realignment is a table, not a beta. For each pulse the stand-in projects the ring's phase to the pulse's
centre, whose times follow from the reference (`first`, `reference`), and applies the correction that the
ring bench measured over one whole period for a pulse centred there. The correction is spread over the
transistor pulse on rl_p/rl_n, normalised by its weight (its area after the idle and peak levels are
mapped to 0 and 1), and the ring's edges move only after the pulse. The stand-in therefore has the ring's
stable point, its slope there, its hold range early and late, and its unstable point. A frequency error
within the hold range settles at the position where the correction makes it up, and a larger one slips
through the null every few cycles, as the transistor ring does.

| Parameter | Meaning | Unit |
|---|---|---|
| centre, vnominal, gain | Frequency at vnominal and its slope | GHz, V, GHz/V |
| ratio | Division ratio N | |
| delay | Rising crossing of ph0 to the retimed feedback edge | ns |
| first, reference | Centre of the first pulse, and the reference period | ns |
| offset | Ring phase at time zero | cycles |
| idle, peak, weight | rl_p - rl_n at rest and at the pulse's peak, and the pulse's area | V, V, ns |
| polarity | 1 when fbq's rising edge drives fb_pfd, -1 for its falling edge | |
| vsig, vcc_load | Voltages at which isig and icc are held, from the power-up snapshot | V |
| ivcc, ivdd | Supply current of the blocks that the stand-in replaces | A |

The line `.func correction(x)` holds a linear placeholder. The bench writes the corner's table in its
place, as a periodic piecewise-linear function of the position in cycles after the rising crossing.

The bias outputs of the blocks taken out end in a diode-connected nMOS each (sg13_hv_nmos, 4 um by 0.9 um, m = 2), like the input devices of the blocks they fed.
The stand-in loads rl_p and rl_n only with the top level's wiring.

## Status

The stand-ins other than `ring_divider.spice` still model the earlier realignment on both tails of
stage 0, with a linear correction and no hold range, and the loop bench no longer runs them as a whole
loop. `tests/test_loop.py` checks the ring and divider stand-in on its own against an ideal pulse: a
frequency error of 0.05 % settles on the curve where the correction makes it up, and one of 0.3 % slips
through the null.

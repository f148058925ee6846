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
| cml_dff | Rising-edge flop, clr_p high clears | 40 ps from clock to q |
| presc45 | Divides by 4, or by 5 when mc is high, with mc sampled once per output cycle | 40 ps from clock to out |
| swallow_cnt | N = 4P + S with P = 6 + p code and S = s code. tc is high for one clk cycle of every P and mc for the first S | 100 ps from clk |
| cml2cmos, cmos2cml | Level conversion | 50 ps |
| pfd | Tri-state detector with up and dn at 0/VCC. pe_big is set when the error exceeds 150 ps and holds until the next comparison ends | 100 ps reset delay |
| cp | 20 uA pump that copies iref, gated by en. Preset connects vctrl and c1 to vpre through 100 Ohm | |
| lpf | R1 = 12 kOhm, C1 = 60 pF, C2 = 1.5 pF | |
| vctrl_mon | vmid = 1.25 V, tap = 0.65 + 1.2 code/31 V, cmp high when VCTRL is above the tap | |
| bias | 50 uA outputs and a 20 uA iref_cp from VCC, vbg = 1.2 V, all off with en low | |
| level_up | outN = VCC when inN is above VDD/2 | |

## Loop deck

loop.sp wires all 17 blocks as pll_top does, with the same instance and net names. It runs 40 reference cycles at band 16, strength code 8 and N = 28, with VCTRL preset to 1.25 V and the ring 100 ps late on the first reference edge.

```
python3 -m bench.behavioural.run --corner tt --dir runs/behavioural/loop
```

The runner puts the corner's header and every behavioural block ahead of the deck, prints the detector's phase error and VCTRL for each reference cycle, and reports the figures below. At the typical corner we get:

| Figure | Value |
|---|---|
| Error at the first comparison | 77.5 ps |
| Error over the last 10 cycles | -0.45 to -0.74 ps |
| VCTRL at the end | 1.25009 V |
| VCTRL change over the last 10 cycles | 0.033 mV |
| Output frequency over the last 10 cycles | 2.800005 GHz |
| CPU time | 47 s |

The error shrinks by about 0.75 per cycle, as beta = 0.25 sets, and the first cycles leave 0.1 mV on C1. That holds the ring 50 kHz fast, which the realignment turns into a static error of about -0.7 ps, and the pump removes it over several hundred cycles. With a 4 ps maximum step the error settles at -0.79 ps and stays there to 0.01 ps, so the deck is accurate to about 0.3 ps.

With the pump off, the correction per pulse is 0.246 to 0.249 of the error up to 45 ps, 0.240 at 77 ps and 0.231 at 100 ps. The ring then sits 0.2 to 0.4 ps behind the pulse centre, and the detector sees 0.3 to 0.5 ps more than that from the two paths.

## Simulation notes

- Lossless lines with their default breakpoint tolerances set breakpoints for each other and stall the time step, so every line carries `rel=1e3 abs=1e3`.
- A line input loads its driver with Z0, so lines are driven from source nodes only, never from a latch node.
- State nodes are 1 pF. On 10 fF the charge is close to `chgtol`, the truncation error check no longer sees a latch switch, and the prescaler lost states (N came out as 25).
- Latch windows are clamped ramps. A tanh window still conducts 3e-4 of full scale when shut, which walked the counter state into a fixed point.
- A master and its slave are never open together, otherwise a state that feeds its own next state races.
- Edges that decide timing are kept at 10 to 20 ps, and flop outputs are algebraic in their clock, so that 7 ps steps resolve them.

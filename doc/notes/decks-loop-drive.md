# Block testbenches driven and loaded as in the loop

The testbenches below drive their block from the blocks that drive it in pll_top and load it with the blocks it drives, plus the top level's estimated wire loads (the cparasitic values of pll_top). Bias currents come from the bias block itself, so the corner drift of its outputs (about 45 uA at slow and 55 uA at fast) reaches every swing and delay.

| Testbench | Driven by | Loaded by |
|---|---|---|
| divider | ph0 and ph1 through their ring_bufs | both feedback cml_dffs, the feedback cml2cmos and the detector's wire |
| presc45 | ph1 through its ring_buf, MC through cmos2cml | cml2cmos and the counter, the flop that retimes tc |
| cmos2cml | the swallow counter inside the running divider | the prescaler's MC input, the retiming cml_dffs |
| ring_buf | ph0, ph1 and ph3 | the retimer cml_dff with its converter, presc45 with its converter, out_buf with pads and serializer |
| cml_dff | ph0 through its ring_buf (toggle), ref_buf and rl_pulsegen (replica) | cml2cmos |
| cml2cmos | the two retimer cml_dffs on ph0 | the pfd |
| out_buf | ph3 through its ring_buf | pads and the serializer's 150 fF a side |
| ref_buf, rl_pulsegen, replica_path | the reference through ref_buf | the running ring (rl), the replica ring_buf, cml_dff and cml2cmos (ctr, clr) |
| vctrl_mon | VCTRL on the loop filter, code bits through two-inverter buffers on VDD | vmid's preset switches and wire |

## Ring phases

Running the ring, vco_vi, level_up, the filter and the bias for every testbench would cost more than most of the blocks under test, so the testbenches fed by a ring phase replay the ring's own waveform. We recorded ph0 to ph3 on the ring_vco testbench near 3.2 GHz at each corner and kept:

- the shape of ph1 over one period as its first five harmonics (within 2.6 mV of the recording),
- the phase lags, with ph0 leading ph1 by 0.127 of a period and ph3 lagging it by 0.245,
- the top level and swing below VCC at each corner.

| Corner | Band | Frequency (GHz) | Top below VCC (mV) | Swing (mV) |
|---|---|---|---|---|
| tt | 9 | 3.22 | 16.0 | 265 |
| slow | 2 | 3.13 | 14.2 | 250 |
| fast | 17 | 3.08 | 16.0 | 294 |

The shapes at slow and fast are within 6 mV of the typical one, so the typical shape serves every corner. The replay follows the VCC node, so a testbench whose supplies ramp starts its clock with them. The testbench picks its levels from the VCC parameter (2.375 V slow, 2.625 V fast), which puts the crossing corners on the levels of the corner that shares their supply.

A replay made of PWL points was tried first and slowed the divider testbench several times over, because every point is a time-step breakpoint. The harmonic form has no breakpoints.

## Operating point

With the bias block on the same full supplies as its loads, the operating point fails in the ring_buf, cml_dff and cml2cmos testbenches (time step too small at one of the bias block's bipolar devices). In those testbenches, as in the divider, cmos2cml and prescaler ones, the bias block sits on its own steady supplies while the blocks' supplies ramp from zero in 1 ns. The reference-path testbenches (ref_buf, rl_pulsegen, replica_path) ramp in 0.5 ns, so that the first reference edge at 1 ns sees full supplies. Flops that an operating point would leave balanced get a 60 ps kick of 0.3 mA after the ramp in place of an initial condition.

With the bias block in the out_buf testbench the simulation fails at fast whether the supplies ramp or not, at the output ring_buf's tail. Its two bias inputs are ideal sources set to what the bias testbench measures at each corner (50.4 uA at typical, 45.3 uA at slow, 56.2 uA at fast).

Every edge measurement after a ramp starts from its own input edge (a `from=` on the earlier crossing) rather than from a count of crossings since time zero, because the ramp adds crossings. The divider and cmos2cml testbenches count terminal counts from 4 ns, because power-up can leave a few short ones before 3 ns at slow.

## What is still estimated

- The retimer flop's D input in the ring_buf testbench comes from a converter fed by a CMOS pulse, standing for tcq.
- In the cml2cmos testbench the two retimer flops sample an 800 MHz CMOS square through cmos2cml, at the counter clock's rate.
- Where the ring runs (reference-path testbenches) the flop, prescaler and output buffer behind its buffers are 20 fF each.
- The prescaler testbench takes MC from a CMOS step through its converter, because the counter never holds MC for 20 ns.
- The monitor's VCTRL sits on the filter with C1 set by a source, because its kick-back moves C1 by microvolts.
- The serializer's clock input is 150 fF a side and ring stage 0's realignment inputs are 30 fF a side where the ring is not run.

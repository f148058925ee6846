# Apprel datasheet

Apprel multiplies a 100 MHz CMOS reference by N = 24 to 32 and drives a 2.4 to 3.2 GHz CML clock into a
serializer. This sheet gives the analog top level (`pll_top`) and the control logic (`apprel_ctrl`), which
drives its control inputs and holds the register map.

Every figure names its run. "Schematic" means ngspice on the xschem netlists with the kit's models,
junction areas and estimated wire loads. "Model" means the sampled loop model fitted to schematic
simulations at that corner. No figure comes from an extracted layout, which is not drawn yet.

## Operating conditions

| Quantity | Min | Typ | Max |
|---|---|---|---|
| VCC (HBT blocks, pump, filter) | 2.375 V | 2.5 V | 2.625 V |
| VDD (CMOS) | 1.14 V | 1.2 V | 1.26 V |
| Junction temperature | -40 C | 27 C | 125 C |
| Reference frequency | | 100 MHz | |
| Reference duty cycle | 40 % | | 60 % |
| N = 4P + S | 24 | | 32 |
| Load on each output, clk_out_p and clk_out_n | | 150 fF | |

## Pins of pll_top

| Pin | Direction | Domain | Function |
|---|---|---|---|
| ref_in | in | VDD | 100 MHz reference |
| clk_out_p, clk_out_n | out | VCC | CML clock to the serializer |
| band0 to band4 | in | VDD | ring band, 0 fastest |
| rs0 to rs3 | in | VDD | realignment strength, 0 off |
| preset | in | VDD | high connects VCTRL and C1 to the monitor's 1.25 V tap |
| cp_en | in | VDD | high enables the charge pump |
| bias_en | in | VDD | high enables the bandgap and every bias current |
| p0, p1 | in | VDD | P - 6 |
| s0, s1 | in | VDD | S |
| code0 to code4 | in | VDD | tap of the VCTRL monitor for the SAR read |
| mon_en | in | VDD | high enables the VCTRL monitor |
| cmp | out | VDD | high when VCTRL is above the selected tap |
| pe_big | out | VDD | high when the detector's phase error exceeds the lock window |
| fb_pfd | out | VDD | retimed feedback clock, to the logic's fb_clk |
| VCC, VDD, GND | supply | | |

## Performance

The loop, divider, ring, model, jitter, ramp and skew rows and the logic's power come from the timed `.ci/run` on a clean clone of revision c3ee1ed, whose netlists, benches, model and logic are this revision's. Rows marked "earlier revision" come from block testbench runs that were not repeated on this revision, on the same netlists of those blocks.

| Figure | Value | Limit | Run, source |
|---|---|---|---|
| Lock of the closed loop, N = 28, split run | not locked at any corner: at tt the ten transistor cycles sit at -7.6 ps and still draw +8.07 ps of on-time a cycle, at slow -29.3 ps (beyond 25 ps) and +7.93 ps, at fast +7.6 ps and +3.45 ps; 28 ring cycles between every pair of reference edges and the right sign at every corner | N ring cycles between reference edges, steady within 2 ps, mean within 25 ps, net charge within 2 ps of on-time | `loop` bench, schematic |
| Reference spur, last 8 of 10 transistor cycles | -46.92 dBc at tt, -36.29 dBc at slow, -69.89 dBc at fast | at most -33 dBc | `loop` bench, schematic |
| Power, VCC and VDD, output buffer included | 39.87 mW at tt (33.00 mW at slow, 47.98 mW at fast) | at most 45 mW at tt | `loop` bench, schematic |
| Power of the routed control logic at 100 MHz | 2.81 mW at the typical library | | `flow` bench, routed layout |
| Divider count, every N from 24 to 32 | exact | exact | `divider` bench, tt, slow and fast, schematic |
| Ring frequency inside the accepted window (1.05 to 1.45 V), slowest to fastest band | 1.64 to 4.53 GHz at tt, 1.33 to 3.42 at slow, 1.98 to 5.89 at fast | at most 2.4, at least 3.2 GHz | `ring` bench, schematic |
| Least overlap of adjacent bands inside the accepted window | 4.8 % at tt, 4.2 % at slow, 5.9 % at fast | at least 3 % | `ring` bench, schematic |
| Jitter-transfer bandwidth after trim, worst of N = 24, 28, 32 | 5.51 MHz at tt, 5.50 at slow, 5.58 at fast | 4 to 6 MHz | `model` bench, model |
| Jitter-transfer peaking | 0.06 dB at tt, 0.05 at slow, 0.11 at fast | at most 1 dB | `model` bench, model |
| Integrated jitter, 10 kHz to 50 MHz, N = 24 (estimate) | 8.26 ps rms at tt, 7.08 at slow, 10.19 at fast | at most 4 ps | `jitter` bench, model (estimate) |
| Temperature ramp at 10 C/ms from the window edge, worst N, cycles out of lock and band changes | 876797 and 2 at tt, 1825571 and 2 at slow, 170206 and 1 at fast | 0 and 0 | `ramp` bench, model |
| Realignment skew at the detector, nominal, worst over N = 24, 32 and the ends of the trimmed codes | -3.01 ps at tt, +3.63 ps at fast; at slow the bench repeats a settling run, so signoff takes no value (-4.35 ps printed) | -10 to +10 ps | `skew` bench, schematic |
| Realignment skew, 30 mismatch samples at tt (N = 24, code 10) | mean -4.46 ps, 3 sigma from -32.8 to +23.9 ps of the 30 printed values; samples 2, 20 and 26 repeat a settling run, so signoff takes no value | mean and 3 sigma within -10 to +10 ps | `skew` bench, schematic |
| Realignment beta at the trimmed codes, N = 24, 28, 32 | 0.225, 0.238, 0.241 at tt (codes 10, 9, 8), 0.241, 0.203, 0.210 at slow (8, 7, 7), 0.181, 0.198, 0.238 at fast (11, 10, 9) | | `model` bench, schematic |
| Detector and pump gain per nominal 20 uA, -100 to +100 ps | 1.11 at tt, 1.01 at slow, 1.23 at fast | | `bench/blocks/pfd_cp.sp`, schematic |
| Pump residue at zero offset | -0.00 fC at tt, 0.48 at slow, -0.41 at fast | at most 0.35 fC (plan) | `bench/blocks/pfd_cp.sp`, schematic |
| Detector and pump on-time at zero phase error | 310 ps at tt, 467 ps at slow, 221 ps at fast | at most 300 ps (plan) | `bench/blocks/pfd_cp.sp`, schematic |
| Net pump charge a reference cycle over a beat, feedback 1 % fast (drawn from VCTRL) and 1 % slow (into VCTRL) | 73.18 and 75.44 fC at tt, 52.74 and 55.88 at slow, 90.54 and 90.86 at fast | at least 0 | `detector` bench, schematic |
| Bias start from enable, worst of -40, 27 and 125 C | 0.93 us at tt, 1.15 us at slow, 0.76 us at fast | at most 2 us | `bench/blocks/bias.sp`, schematic, earlier revision |
| Pump settled after enable from cold | 10 ns at tt, 478 ns at slow, settled before enable at fast | | `bench/blocks/cp.sp`, schematic, earlier revision |
| Bandgap voltage | 1.053 V | | `bench/blocks/bias.sp`, tt, schematic, earlier revision |

The plots are the lock transient of the split run at tt (`lock_transient.png`, loop bench in the timed CI run of revision c3ee1ed), the tuning curves at every corner with the accepted
window (`tuning_curves.png`), the jitter transfer at N = 24, 28 and 32 (`jitter_transfer.png`) and the phase
noise by source, an estimate (`phase_noise.png`), each at the corners its caption names. The crossing runs are
in `crossings.md`.

## Control logic

The logic runs on the 100 MHz reference and holds the start-up sequencer, band search, strength trim, lock
and loss-of-lock detection, a reference monitor on the feedback clock and the register block. Its ports and
the reasons for each register value are in the design note on the logic's registers.

### Registers

| Address | Name | Access | Reset | Content |
|---|---|---|---|---|
| 0x0 | CTRL | rw | 0 | bit 0 start |
| 0x1 | RATIO | rw | 28 | N |
| 0x2 | TRIM_A | rw | 51 | a, signed, 1/8 code (reset value 6.375 codes, fitted by the loop model at tt, slow and fast) |
| 0x3 | TRIM_B | rw | 6 | b, signed, 1/32 code per band (reset value 0.1875 code) |
| 0x4 | TRIM_C | rw | 0 | c, signed, 1/32 code per unit of N - 28 |
| 0x5 | PUMP_WAIT | rw | 25 | pump settling after cp_en, in units of 8 cycles (2.0 us) |
| 0x6 | MONITOR_WAIT | rw | 24 | cycles from a tap change to the sample of cmp |
| 0x7 | WINDOW_LOW | rw | 10 | lowest accepted SAR code (1.05 V) |
| 0x8 | WINDOW_HIGH | rw | 19 | highest accepted SAR code (up to 1.45 V) |
| 0x9 | STATUS | r | 0 | bit 0 lock, bit 1 cal_fail, bit 2 ref_lost, bit 3 cfg_error |
| 0xA | BAND | r | 16 | band in use |
| 0xB | STRENGTH | r | 0 | rs in use |
| 0xC | VCTRL_CODE | r | 0 | result of the last SAR read |
| 0xD | STATE | r | 0 | sequencer state, as numbered below |

Unused addresses read 0.

- Setting start latches N and the trim coefficients and runs the whole sequence. Clearing it returns the sequencer to idle from any state, with bias, monitor, pump, preset and realignment off and lock cleared. cal_fail stays set until the next start.
- Writes to RATIO are ignored while start is set. A value outside 24 to 32 sets cfg_error, and a start written while it stands is refused (CTRL reads back 0), so nothing starts.
- The reset values of a, b and c come from the loop model's fit at tt, slow and fast (a = 6.375, b = 0.1875, c = 0, so codes 7 to 11 over the bands that the search returns at the three corners). rs = a + b x band + c x (N - 28), rounded to the nearest code and clamped to 5 to 15, because below code 5 realignment's stable point moves away from ctr.
- PUMP_WAIT resets to 2.0 us. The pump settles 110 ns after enable at tt and 317 ns at slow on the cp testbench, which has not finished at fast.
- MONITOR_WAIT covers 18 cycles of tap settling plus the two synchroniser flops, with 4 cycles to spare. The slowest tap step settles in 112, 150 and 128 ns at tt, slow and fast (vctrl_mon testbench), and in 157 ns in the crossing runs. The bench fails calibration at 16.
- SAR code c means VCTRL between 0.65 + 0.04c and 0.69 + 0.04c V. The window registers reset to codes 10 and 19, so a band is accepted when VCTRL settles between 1.05 and 1.45 V. The window holds the largest band step (188 mV at slow) with room for adjacent bands to overlap by more than 3 % inside it.

### Start-up sequence

| State | Number | Outputs | Leaves after |
|---|---|---|---|
| IDLE | 0 | all off | start set with a legal N |
| BIAS | 1 | bias_en, mon_en | 2048 cycles |
| PRESET | 2 | preset | 64 cycles |
| PUMP | 3 | preset, cp_en | 8 x PUMP_WAIT + 1 cycles |
| STEP_PRESET | 4 | preset, cp_en, band = trial | 64 cycles |
| STEP_RUN | 5 | cp_en | 512 cycles |
| STEP_READ | 6 | cp_en, code from the SAR | 5-bit read, about 5 x (MONITOR_WAIT + 1) cycles |
| FINAL_PRESET | 7 | preset, cp_en, chosen band | 64 cycles |
| ACQUIRE | 10 | cp_en | 512 cycles |
| SERVICE | 8 | cp_en, rs = trim | start cleared |
| FAIL | 9 | bias_en, mon_en, cal_fail | start cleared |

Realignment stays off (rs = 0) until SERVICE. After the final preset the pump acquires alone for 512 cycles (ACQUIRE), because realignment removes beta of every cycle's error and so hides a frequency error from the detector. With realignment switched on straight after the preset at beta 0.44, the logic bench's plant took about 600 cycles to pull a 1 % frequency error in, and lock asserted before it had. A search step is 64 + 512 + 127 = 703 cycles with the reset values, and the search takes five or six steps. The first four steps run the usual binary search over the band bits, keeping a bit when VCTRL reads below the centre tap (code 15, 1.25 V), which means the ring is too fast. The fifth step's band and its neighbour on the other side of the centre are then both read, and the one whose code lies nearer 1.25 V is chosen. When the fifth band is 0 or 31 with no neighbour on that side, it is taken alone. The chosen code must lie within WINDOW_LOW to WINDOW_HIGH, otherwise cal_fail is set and the pump is turned off.

In SERVICE the monitor compares VCTRL with code 1 (0.69 V) and code 29 (1.81 V) in turn, the nearest taps outside 0.70 to 1.80 V. Lock is set after 256 consecutive cycles with pe_big clear. It is cleared, and detection starts again with the band held, when pe_big was set in four of the last 64 cycles, or when the last reading of either tap has been outside for 64 cycles.

The reference monitor runs on the feedback clock whenever the bias is enabled. The reference domain flips a toggle every four reference cycles, and ref_lost is set, with lock cleared at once, when 16 feedback cycles pass without a change, within 20 feedback cycles of the last reference edge. ref_lost is held for four toggle changes after the reference returns (16 reference cycles). A loss during band search restarts the search from the preset when the reference returns, and a loss in service restarts lock detection with the band held.

```
cycle        0       2048   2112     2313                                  6531    6595  7107  ~7376
state        BIAS    PRESET PUMP     STEP_PRESET, STEP_RUN, STEP_READ x 6   FINAL   ACQ.  SERVICE
bias_en  ____/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^
preset   ____________/^^^^^^^^^^^^^^^^^^^^\____________/^^^\__ ... _/^^^\____/^^^^^\____________
cp_en    ___________________/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^
band     16  16  16  16  16  16  16  16 | trial of each step          | chosen, held from here
code     15 ...............................  SAR read at the end of each run | 1, 29, 1, 29 ...
rs       0 ..................................................................... | trim
lock     ____________________________________________________________________________________/^^^^
```

Cycles are counted from the rise of bias_en, two cycles after the write of start, with the reset values of every register and a search of six steps. The lock edge is from the bench at the typical corner with N = 24 to 32. It comes about 270 cycles after SERVICE (256 clean cycles and the synchroniser) when the loop needs no acquisition, and later when the preset leaves VCTRL further from its final value.

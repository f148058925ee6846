# Control logic: registers and start-up sequence

The control logic (`apprel_ctrl`, rtl/) runs on the 100 MHz reference. It holds the start-up sequencer, the band search, the strength trim, lock and loss-of-lock detection, the register block and a reference monitor on the feedback clock. cmp and pe_big each pass two flops before use, and so do the signals that cross between the reference and feedback domains. Reset is asserted at once and released on each domain's own clock.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | reference, clocks everything but the reference monitor |
| fb_clk | in | divided ring clock (fb_pfd), clocks the reference monitor |
| rst_n | in | asynchronous reset, low active |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register bus, written on the rising reference edge |
| reg_rdata[7:0] | out | read-back of the addressed register, combinational |
| band[4:0], rs[3:0] | out | ring band (0 fastest) and realignment strength (0 off) |
| preset, cp_en, bias_en, mon_en | out | preset of VCTRL and C1, pump, bias and VCTRL monitor enables |
| p[1:0], s[1:0] | out | divider code, P - 6 and S of N = 4P + S |
| code[4:0] | out | monitor tap, VCTRL compared with 0.65 V + 40 mV x code |
| cmp, pe_big | in | monitor comparator and detector lock-window flag |
| lock, cal_fail, ref_lost | out | status |

## Registers

| Address | Name | Access | Reset | Content |
|---|---|---|---|---|
| 0x0 | CTRL | rw | 0 | bit 0 start |
| 0x1 | RATIO | rw | 28 | N |
| 0x2 | TRIM_A | rw | 51 | a, signed, 1/8 code (reset value 6.375 codes) |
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
- The reset values of a, b and c are the loop model's trim, fitted over every band and N that the search returns at tt, slow and fast (model/fitted/trim.json). rs = a + b x band + c x (N - 28), rounded to the nearest code and clamped to 5 to 15, which gives codes 7 to 11 over the bands that the search returns at tt, slow and fast.
- PUMP_WAIT resets to 2.0 us. The pump settles 110 ns after enable at tt and 317 ns at slow on the cp testbench, which has not finished at fast.
- MONITOR_WAIT covers 18 cycles of tap settling plus the two synchroniser flops, with 4 cycles to spare. The slowest tap step settles in 112, 150 and 128 ns at tt, slow and fast (vctrl_mon testbench), and in 157 ns in the crossing runs. The bench fails calibration at 16.
- SAR code c means VCTRL between 0.65 + 0.04c and 0.69 + 0.04c V. The window registers reset to codes 10 and 19, so a band is accepted when VCTRL settles between 1.05 and 1.45 V. The window holds the largest band step (188 mV at slow) with room for adjacent bands to overlap by more than 3 % inside it.

## Sequence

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
| ACQUIRE | 10 | cp_en, chosen band | 512 cycles |
| SERVICE | 8 | cp_en, rs = trim | start cleared |
| FAIL | 9 | bias_en, mon_en, cal_fail | start cleared |

Realignment stays off (rs = 0) until SERVICE. In ACQUIRE the pump alone brings the ring from the preset level to N x fref. Realignment removes beta of every cycle's phase error, so with realignment on a frequency error shows as a phase error of only (1 - beta) / beta of its drift per cycle. The pump then sees too little of it and pe_big may stay clear while the ring is still off frequency. In the logic bench at fast, N = 24, code 12 (beta = 0.44), the ring left the preset 1 % fast, sat 95 ps from the null after 100 cycles, well inside the lock window, and closed on N x fref with a time constant of about 600 cycles. The pump alone brings it within 0.01 % in 300 cycles. A search step is 64 + 512 + 127 = 703 cycles with the reset values, and the search takes five or six steps. The first four steps run the usual binary search over the band bits, keeping a bit when VCTRL reads below the centre tap (code 15, 1.25 V), which means the ring is too fast. The fifth step's band and its neighbour on the other side of the centre are then both read, and the one whose code lies nearer 1.25 V is chosen. When the fifth band is 0 or 31 with no neighbour on that side, it is taken alone. The chosen code must lie within WINDOW_LOW to WINDOW_HIGH, otherwise cal_fail is set and the pump is turned off.

In SERVICE the monitor compares VCTRL with code 1 (0.69 V) and code 29 (1.81 V) in turn, the nearest taps outside 0.70 to 1.80 V. Lock is set after 256 consecutive cycles with pe_big clear. It is cleared, and detection starts again with the band held, when pe_big was set in four of the last 64 cycles, or when the last reading of either tap has been outside for 64 cycles.

```
cycle        0       2048   2112     2313                                  6531    6595     7107      ~7376
state        BIAS    PRESET PUMP     STEP_PRESET, STEP_RUN, STEP_READ x 6   FINAL   ACQUIRE  SERVICE
bias_en  ____/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^
preset   ____________/^^^^^^^^^^^^^^^^^^^^\____________/^^^\__ ... _/^^^\____/^^^^^\____________________
cp_en    ___________________/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^
band     16  16  16  16  16  16  16  16 | trial of each step          | chosen, held from here
code     15 ...............................  SAR read at the end of each run | held ....| 1, 29, 1, 29 ...
rs       0 ............................................................................. | trim
lock     ____________________________________________________________________________________________/^^^^
```

Cycles are counted from the rise of bias_en, two cycles after the write of start, with the reset values of every register and a search of six steps. The lock edge comes about 270 cycles after SERVICE (256 clean cycles and the synchroniser), since the pump has acquired the frequency in ACQUIRE.

## Reference monitor

The monitor runs on the feedback clock whenever the bias is enabled. The reference domain flips a toggle every four reference cycles, because in lock the feedback edge sits on the reference edge and the synchroniser may take a change one cycle late. The feedback domain counts feedback cycles in which the synchronised toggle has not changed, and after 16 of them sets ref_lost. The limit covers a toggle period at the fastest feedback clock of a search, that late cycle and the synchroniser. ref_lost clears lock at once, without waiting for a reference edge. It is held for four toggle changes after the reference returns (16 reference cycles), so that the reference domain sees it through its own synchroniser. A loss during band search restarts the search from the preset when the reference returns, since a read taken meanwhile sees VCTRL pumped to its floor. A loss in ACQUIRE starts its 512 cycles again, and a loss in SERVICE restarts lock detection with the band held.

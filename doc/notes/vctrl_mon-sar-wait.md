# vctrl_mon tap settling against the SAR wait

The control logic waits a register-set number of reference cycles after each SAR code step before it samples cmp. The reset value is 24 cycles (240 ns), meant as 18 cycles of tap settling plus the synchroniser. We measured the tap settling on the vctrl_mon testbench at every corner to check that reset value.

## Setup

The testbench drives the monitor as in the loop. VCTRL sits on the loop filter (lpf) with C1 set by a source, and each code bit comes from a two-inverter buffer on VDD. After the decision cases the code steps every 400 ns through 0, 31, 0, 16, 24, 16, 8, 16, 15, 16, 31, 16 with VCTRL at 1.25 V. The LSB is taken from the settled taps at codes 31 and 0. A step has settled from the last time the tap (tsel) is more than half an LSB away from its value at the end of the hold. The figures come from the schematic (`python3 -m bench.spice bench/blocks/vctrl_mon.sp --corner C --cells bias,lpf,vctrl_mon`).

## Results

| Step | tt (ns) | slow (ns) | fast (ns) |
|---|---|---|---|
| 0 to 31 | 111.8 | 150.4 | 128.2 |
| 31 to 0 | 81.2 | 103.5 | 63.1 |
| 0 to 16 | 81.1 | 96.1 | 64.9 |
| 16 to 24 | 83.5 | 38.7 | 68.9 |
| 24 to 16 | 73.2 | 32.2 | 60.4 |
| 16 to 8 | 21.3 | 25.7 | 46.9 |
| 8 to 16 | 55.0 | 33.2 | 51.3 |
| 16 to 15 | 8.5 | 10.4 | 7.3 |
| 15 to 16 | 20.0 | 13.7 | 18.8 |
| 16 to 31 | 106.0 | 136.9 | 82.8 |
| 31 to 16 | 87.5 | 112.8 | 68.3 |
| LSB (mV) | 39.7 | 39.9 | 39.4 |

The worst step is 0 to 31 at every corner, where all 124 bit devices move from the dump to tsel at once. At slow it settles in 150.4 ns, which is 16 reference cycles. Every decision case of the testbench is still right at all three corners.

## Conclusion

The 18 cycles that the reset value allows for settling cover the worst step at every corner, with 30 ns to spare at slow. The steps that a search starting from 16 makes are shorter (31 to 16 is the longest of them, 112.8 ns at slow), so a lower wait would still hold for the search alone, but not for a code written from outside the search. The root cause is the kick on the shared gate node described in the tap settling note, and it is not fixed.

# pfd: detector and pump gain

The charge per comparison should be 20 uA times the phase offset (2 fC at 100 ps). The pfd, pump and filter testbench gave 1.83 times that at typical. A longer reset now keeps the shortest pulse out of the range where the shifters stretch it.

## Cause

The current-mirror shifter turns up and dn off slowly, because its pMOS diode node (su_g, sd_g) must recover before the output pMOS lets go. While the pulse is high that node falls towards a level that it only reaches after several hundred ps, so a longer pulse leaves it deeper and the output falls later. At the old reset (one NAND and one inverter) the pulse at the shifter input was 285 ps wide at typical, well inside that range. On a standalone check with CMOS edges and the pump's input gates as load, an offset of 150 ps gave up 237 ps wider than dn at typical, 319 ps at slow and 198 ps at fast. A 150 ps pulse at the shifter input did not reach VCC/2 at its output.

## Fix

Two inverters of 0.25 um length between rst_b and the reset driver lengthen the shortest pulse at the shifter input to 435 ps at typical, 603 ps at slow and 323 ps at fast. On the same standalone check the extra width then comes out 1.10, 1.14 and 1.07 times the input offset. The shifters were not changed. A shifter whose turn-off does not depend on the pulse width would allow the short reset again and keep the on-time near 280 ps, which the static-offset budget needs (see the note "cp: charge per cycle at zero phase offset").

| Reset delay stage length (um) | On-time at typical / slow / fast (ps) | Output width per input width at 150 ps |
|---|---|---|
| none (before) | 236 / 273 / 194 | 1.58 / 2.13 / 1.32 |
| 0.13 | 347 / - / - | 1.24 at typical |
| 0.25 (chosen) | 445 / 664 / 325 | 1.10 / 1.14 / 1.07 |
| 0.35 | 522 / 779 / 381 | 1.06 / 1.07 / 1.04 |
| 0.5 | 650 / - / - | 1.04 at typical |

These come from a standalone pfd with CMOS edges and gate loads, so they only rank the choices. The figures that count are those of the pfd, pump and filter testbench below.

## Charge against offset

The testbench (`python3 -m bench.spice bench/blocks/pfd_cp.sp --corner C --cells bias,vctrl_mon,level_up,cml2cmos,pfd,cp,lpf`, schematic) drives two cml2cmos from CML edges of 250 mV and 60 ps, with both converters and the pump biased by the bias block, en and preset through level_up and vmid from vctrl_mon. fb lags ref by each offset for two cycles, and the charge into the filter is integrated over the second.

| Offset (ps) | tt before (fC) | tt (fC) | slow (fC) | fast (fC) |
|---|---|---|---|---|
| -150 | -4.25 | -2.40 | -1.11 | -3.56 |
| -100 | -2.99 | -1.43 | -0.20 | -2.47 |
| -50 | -1.36 | -0.28 | 0.84 | -1.23 |
| 0 | 0.70 | 0.86 | 1.95 | 0.02 |
| 50 | 2.74 | 2.01 | 3.06 | 1.33 |
| 100 | 4.33 | 3.13 | 4.13 | 2.51 |
| 150 | 5.69 | 4.22 | 5.14 | 3.63 |
| Gain against 20 uA x offset, -100 to 100 ps | 1.83 | 1.14 | 1.08 | 1.25 |
| On-time at zero offset (ps) | 281 | 457 | 680 | 333 |

The gain is the same for both signs within 0.01 at typical (1.136 with fb late and 1.141 with fb early). At typical pe_big is set at 150 ps of either sign and clear at 100 ps and less. At slow it stays clear at every offset up to 150 ps, and at fast it is already set at 100 ps. The before column was run with trap and the default abstol. The longer reset needed gear and abstol = 100 pA to pass the first fb edge, and 100 pA over a 10 ns cycle is 0.001 fC.

The remaining 8 to 25 % above nominal is the shifters' own stretch at the new pulse widths, largest at fast, where the shortest pulse is also shortest. The zero-offset charge grew from 0.70 to 0.86 fC with the longer on-time, and the static offset is covered in the note "cp: charge per cycle at zero phase offset".

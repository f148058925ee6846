# pfd: detector and pump gain

The charge per comparison should be 20 uA times the phase offset (2 fC at 100 ps). The detector now runs on VCC with sg13_hv devices behind level shifters on ref and fb (see the note "pfd: level shifters on the clocks"), so up and dn reach the pump without passing a shifter, and the short reset is back.

## Detector

| Stage | Devices |
|---|---|
| Clock shifters | latch of 4 um pull-downs and 0.5 um loads, then one inverter |
| Flops | the three-gate flop of the earlier pfd, in sg13_hv, with u_y and d_y held until the reset (note "pfd: frequency detection with narrow input pulses") |
| Outputs | 3 um pMOS on u_y, 1.2 um nMOS on u_y and 3 um nMOS on rst |
| Reset | light inverters on u_y and d_y, a NAND of two stacks in opposite order, one 3 um / 1.5 um inverter |

At typical the shifters take about 310 ps and u_y falls about 130 ps after ref_h. The reset's own inverters (upr, dnr) keep the 3 um output stages off the reset path. The output stage has no series pMOS. Its 3 um nMOS on rst pulls up or dn low one gate after the reset, while the flop's own reset is still on its way, and overrides the pMOS on u_y for those two gate delays.

The detector draws 217 uW at typical from VCC and VDD together, against 130 uW for the VDD detector with the long reset (shortened copy of the testbench below, with the pfd on supplies of its own).

## Cause

Two effects made the gain depend on the pulse width.

- The current-mirror shifter on up and dn turned off later the longer the pulse had lasted, because its diode node kept falling while the pulse was high. With the short reset the gain was 1.83 times nominal at typical. Two inverters of 0.25 um length in the reset brought it to 1.14 / 1.08 / 1.25 at tt / slow / fast, but the on-time rose to 457 / 680 / 333 ps.
- In the first VCC detector, up and dn were NORs of u_y and rst with two 3 um pMOS in series. Their rise took about 300 ps, so the later of the two outputs had only reached about 2.1 V when rst came, and it fell about 20 ps before the earlier one. up minus dn came out 118 ps at 100 ps of offset. The single 3 um pMOS of the present output stage lets both outputs reach VCC first, and up minus dn came out 102 ps at 100 ps of offset at typical and fast.

## Charge against offset

The testbench (`python3 -m bench.spice bench/blocks/pfd_cp.sp --corner C --cells bias,vctrl_mon,level_up,cml2cmos,pfd,cp,lpf`, schematic) drives two cml2cmos from CML edges of 250 mV and 60 ps, with both converters and the pump biased by the bias block, en and preset through level_up and vmid from vctrl_mon. fb lags ref by each offset for two cycles, and the charge into the filter is integrated over the second.

| Offset (ps) | tt, long reset (fC) | tt (fC) | slow (fC) | fast (fC) |
|---|---|---|---|---|
| -150 | -2.40 | -3.16 | -2.34 | -3.89 |
| -100 | -1.43 | -2.24 | -1.51 | -2.85 |
| -50 | -0.28 | -1.15 | -0.55 | -1.63 |
| 0 | 0.86 | -0.00 | 0.48 | -0.41 |
| 50 | 2.01 | 1.12 | 1.53 | 0.84 |
| 100 | 3.13 | 2.19 | 2.53 | 2.05 |
| 150 | 4.22 | 3.25 | 3.48 | 3.20 |
| Gain against 20 uA x offset, -100 to 100 ps | 1.14 | 1.11 | 1.01 | 1.23 |
| Gain with fb late / fb early | 1.14 / 1.14 | 1.10 / 1.12 | 1.02 / 1.00 | 1.23 / 1.22 |
| On-time at zero offset (ps) | 457 | 310 | 467 | 221 |

The pump's DC current on its own testbench is 20.2 uA at tt, 18.2 uA at slow and 22.5 uA at fast, which the bias block sets. At fast that current accounts for most of the excess (1.09 against the pump's own current). At tt the pump delivers about 8 % more charge per unit of width than its DC current, which the switches' transients add to every extra picosecond of up or dn. The zero-offset charge is the pump's, covered in the note "cp: charge per cycle at zero phase offset".

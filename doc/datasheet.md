# Apprel datasheet

Apprel multiplies a 100 MHz CMOS reference by N = 24 to 32 and drives a 2.4 to 3.2 GHz CML clock into a
serializer. This sheet gives the analog top level (`pll_top`), whose control inputs are driven by the
control logic. The logic is not built yet, so its register map is not given here.

Every figure names its run. "Schematic" means ngspice on the xschem netlists with the kit's models,
junction areas and estimated wire loads. No figure comes from an extracted layout or from the loop model,
which are not built yet.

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
| VCC, VDD, GND | supply | | |

## Performance

| Figure | Value | Limit | Run, source |
|---|---|---|---|
| Lock of the closed loop, N = 28, steps of +100 and -100 ps | locked, error -18.0 and -15.8 ps after 40 cycles | locked | `loop` bench, tt, schematic |
| Reference spur, last 16 of 40 cycles, C1 not yet settled | -45.8 dBc | at most -33 dBc | `loop` bench, tt, schematic |
| Power, VCC and VDD, output buffer included | 38.4 mW | at most 45 mW | `loop` bench, tt, schematic |
| Divider count, every N from 24 to 32 | exact | exact | `divider` bench, tt, slow and fast, schematic |
| Ring frequency, slowest band at 0.8 V to fastest band at 1.7 V | 1.54 to 4.74 GHz | covers 2.4 to 3.2 GHz | `python3 -m bench.ring`, tt, schematic |
| The same at slow and at fast | 1.23 to 3.69 GHz, 1.94 to 6.15 GHz | covers 2.4 to 3.2 GHz | `python3 -m bench.ring`, slow and fast, schematic |
| KVCO, band 16 at 1.25 V | 0.58 GHz/V | | `python3 -m bench.ring`, tt, schematic |
| Realignment strength beta at code 2, 8, 15 (N = 28) | 0.064, 0.20, 0.31 | | `bench.ring.beta`, tt, schematic |
| Realignment hold range at code 8 (N = 28), early and late | 16.6 ps, 17.1 ps | | `bench.ring.beta`, tt, schematic |
| Realignment stable point, code 8, ph0's rising crossing before the pulse centre | 28.1, 24.5, 22.0 ps at N = 24, 28, 32 | | `bench.ring.beta`, tt, schematic |
| Realignment pulse width | 54.7 ps (42.0 at fast, 72.9 at slow) | | `bench/blocks/rl_pulsegen.sp`, every corner, schematic |
| ctr against the pulse centre | -19.8 ps | | `bench/blocks/rl_pulsegen.sp`, tt, schematic |
| Pump current, up and dn, VCTRL 0.8 to 1.7 V | 20.2 uA | 20 uA | `bench/blocks/cp.sp`, tt, schematic |
| Detector and pump on-time at zero phase error | 282 ps | at most 300 ps | `bench/blocks/pfd.sp`, tt, schematic |
| Bandgap voltage | 1.053 V | | `bench/blocks/bias.sp`, tt, schematic |

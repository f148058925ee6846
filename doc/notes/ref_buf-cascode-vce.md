# ref_buf converter switches over 1.6 V Vce

The converter in ref_buf is an npn pair switched by the full 1.2 V CMOS swing, with an nMOS tail of 250 uA and cascodes up to the 1.2 kOhm output loads. Its outputs are ref_p and ref_n directly, and the second CML stage of the first design is gone. We added the cascodes once we saw that the switches alone would carry about 2 V from collector to emitter.

## What failed

- With cascode bases at VCC, the switches first reached 1.84 to 2.14 V Vce at the fast corner. The idle cascode carries no current, so its emitter floats up toward VCC. Once per reference cycle both CMOS inputs are low for one inverter delay, and the common emitter collapses toward ground during that window.
- After the rework, with 10 uA bleeds, a 96 fF capacitor on the common emitter and the cascode bases still at VCC, the switches reached 1.63 and 1.73 V at the fast corner.

## Fix

- A 10 uA bleed keeps each cascode conducting, so its emitter stays one Vbe below the cascode base.
- The cascode bases sit 0.3 V below VCC, set by a 15 kOhm resistor and a 20 uA sink and held by a 37 fF capacitor to VCC.
- A 96 fF MIM capacitor on the common emitter holds it up through the overlap window.

The largest switch Vce at the fast corner is now 1.37 V and the largest cascode Vce 1.22 V (schematic). The ref_buf testbench prints them.

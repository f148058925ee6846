# ref_buf converter switches over 1.6 V Vce

The converter in ref_buf is an npn pair switched by the full 1.2 V CMOS swing, with a resistor tail and cascodes up to the VCC loads. We added the cascodes once we saw that the switches alone would carry about 2 V from collector to emitter.

## What failed

With cascode bases at VCC, the switches still reached 1.84 to 2.14 V Vce at the fast corner. The idle cascode carries no current, so its emitter floats up toward VCC. Once per reference cycle both CMOS inputs are low for one inverter delay, and the common emitter collapses toward ground during that window.

## Fix

- A 20 uA bleed keeps each cascode conducting, so its emitter stays one Vbe below the cascode base.
- The cascode base comes from a resistor divider 0.45 V below VCC rather than from VCC.
- A 54 fF MIM capacitor on the common emitter holds it up through the overlap window.

The largest HBT Vce in ref_buf at the fast corner is now 1.40 V (schematic).

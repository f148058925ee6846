# pfd: level shifter too slow for the reset pulse

The first pfd used a cross-coupled sg13_hv shifter followed by two sg13_hv inverters on each of up and dn. A 200 ps pulse at VDD never crossed VCC/2 at the output, and a 1 ns pulse came out about 500 ps late, because the thick-oxide pull-downs only see 1.2 V of gate drive and must overcome the latch before the output can rise.

We replaced it with a current-mirror shifter (a 10 um pull-down into a pMOS diode, mirrored 1:3 onto the output, with a 6 um pull-down driven by the inverted input). No pull-up fights the input, and current only flows while the pulse is high. The output buffers were dropped, so up and dn come straight off the mirror and drive the pump's first gates.

The shifter still stretches the pulse by about 100 ps, because the mirror turns off slowly. The reset path was cut to one NAND and one inverter to compensate, and the on-time at the pump is then 280 ps at typical and 390 to 400 ps at slow (pfd testbench, schematic).

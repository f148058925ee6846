# pfd: level shifters on the clocks

The detector runs on VCC with sg13_hv devices, and the level shifters sit on ref and fb instead of on up and dn. Each input feeds a latch of two 4 um sg13_hv_nmos pull-downs and two 0.5 um sg13_hv_pmos loads, driven by the input and by its thin-oxide inverse. An inverter on the node that the input pulls down gives ref_h (fb_h), so the rising edge that the flops use always comes from a pull-down.

ref and fb are clocks with a 5 ns high and low time, so the latch has settled long before each rising edge, and its delay (about 310 ps at typical) is the same on every cycle. It adds the same delay to both inputs and cancels in the phase comparison.

## History

The first pfd used a cross-coupled sg13_hv shifter with two sg13_hv inverters on each of up and dn. A 200 ps pulse at VDD never crossed VCC/2 at the output, and a 1 ns pulse came out about 500 ps late, because the thick-oxide pull-downs only see 1.2 V of gate drive and must overcome the latch before the output can rise.

A current-mirror shifter (a 10 um pull-down into a pMOS diode, mirrored 1:3 onto the output) replaced it. Its turn-off grew with the pulse width, because the diode node went deeper the longer the pulse lasted (see the note "pfd: detector and pump gain"). The gain came out 1.83 times nominal with the short reset, and a longer reset that cured most of it doubled the on-time.

Shifting the clocks instead of the pulses removes any dependence of the pulse on its own width, because no pulse passes a shifter.

# bias: bandgap operating point and start-up

The first bandgap was a Brokaw cell whose npn13G2 bases were driven straight from a pMOS. ngspice often failed to find its operating point ("temperature limiting function received NaN", then gmin and source stepping failed). With a .ic on other nodes the transient fallback failed too, so testbenches that preset the filter could not start. We replaced the core with two diode-connected npn13G2 (1 and 8 emitters) fed by pMOS sources, forced equal by a pMOS-input amplifier, and a third diode with its resistor for vbg. Every HBT now sets its own Vbe from a current, and the operating point converges at every corner and temperature that we tried.

The first start-up circuit was released once the unit HBT's Vbe rose above a threshold. At the fast corner and -40 C that Vbe exceeds the threshold at a few nA, so the bias stuck with vbg at 0.71 V and no output current. The start-up is now released by a mirror of the core current, so it keeps pulling until the core actually conducts.

The start-up takes about 2.7 us from en at typical, which fits easily in the 2048 reference cycles that the sequencer waits.

At the slow corner the bias testbench still stops with a time step too small in the first npn13G2 about
0.1 us after en rises, and so does the loop bench's bias settling run, so the loop bench cannot start at
the slow corner yet. With gear in place of trap the run finishes, but every node of the bandgap is NaN.

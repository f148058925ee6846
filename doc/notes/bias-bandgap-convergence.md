# bias: bandgap operating point and start-up

The first bandgap was a Brokaw cell whose npn13G2 bases were driven straight from a pMOS. ngspice often failed to find its operating point ("temperature limiting function received NaN", then gmin and source stepping failed). With a .ic on other nodes the transient fallback failed too, so testbenches that preset the filter could not start. We replaced the core with two diode-connected npn13G2 (1 and 8 emitters) fed by pMOS sources, forced equal by a pMOS-input amplifier, and a third diode with its resistor for vbg. Every HBT now sets its own Vbe from a current, and the operating point converges at every corner and temperature that we tried.

The start-up circuit and its history are in the note on the bias start-up.

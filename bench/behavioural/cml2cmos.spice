.subckt cml2cmos in_p in_n ibias out VCC VDD GND
Rbias ibias GND 16k

* DELAY
* Loose breakpoint tolerances keep the delay line from stalling the time step.
Einput edge GND in_p in_n {1/0.3}
Tdelay edge GND late GND Z0=50 TD=50p rel=1e3 abs=1e3
Rlate late GND 50

* CMOS OUTPUT
Emiddle middle GND VDD GND 0.5
Eout out middle late GND {vdd/2}

Isupply VCC GND 0.19m
Isupply_cmos VDD GND 0.05m
.ends

.subckt cmos2cml in ibias out_p out_n VCC VDD GND
Rbias ibias GND 16k

* DELAY
* Loose breakpoint tolerances keep the delay line from stalling the time step.
Emiddle middle GND VDD GND 0.5
Einput edge GND in middle {2/vdd}
Tdelay edge GND late GND Z0=50 TD=50p rel=1e3 abs=1e3
Rlate late GND 50

* CML OUTPUT
Vcommon VCC common 0.15
Eout_p out_p common late GND 0.15
Eout_n out_n common late GND -0.15

Isupply VCC GND 0.19m
Isupply_cmos VDD GND 0.02m
.ends

.subckt ring_buf in_p in_n ibias out_p out_n VCC GND
Rbias ibias GND 16k

* DELAY
* Loose breakpoint tolerances keep the delay line from stalling the time step.
Einput edge GND in_p in_n {1/0.3}
Tdelay edge GND late GND Z0=50 TD=20p rel=1e3 abs=1e3
Rlate late GND 50

* CML OUTPUT
Vcommon VCC common 0.15
Eout_p out_p common late GND 0.15
Eout_n out_n common late GND -0.15

Isupply VCC GND 0.55m
.ends

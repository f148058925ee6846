.subckt ref_buf ref_in ibias ref_p ref_n VCC VDD GND
Rbias ibias GND 16k

* INPUT THRESHOLD
Binput edge GND V=tanh((V(ref_in)-V(VDD)/2)/0.15)

* DELAY
* Loose breakpoint tolerances keep the delay line from stalling the time step.
Tdelay edge GND late GND Z0=50 TD=30p rel=1e3 abs=1e3
Rlate late GND 50

* CML OUTPUT
Vcommon VCC common 0.15
Eref_p ref_p common late GND 0.15
Eref_n ref_n common late GND -0.15

Isupply VCC GND 0.35m
.ends

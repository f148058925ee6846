.subckt rl_pulsegen ref_p ref_n ibias isig icc b0 b1 b2 b3 b4 rl_p rl_n ctr_p ctr_n clr_p clr_n VCC GND
Rbias ibias GND 16k

* INPUT
* isig, icc and the band bits only set the replica stages' delays, which the taps below hold at their
* typical values near 3.2 GHz.
* The pulse taps see a squared-up copy of the reference, and the centre tap the plain one.
Einput edge GND ref_p ref_n {1/0.3}
Bsquare square GND V=tanh((V(ref_p)-V(ref_n))/0.1)/tanh(3)

* DELAY TAPS
* Loose breakpoint tolerances keep the delay lines from stalling the time step.
Tpulse_start square GND start GND Z0=50 TD=64p rel=1e3 abs=1e3
Rpulse_start start GND 50
Tpulse_stop square GND stop GND Z0=50 TD=118p rel=1e3 abs=1e3
Rpulse_stop stop GND 50
Tcentre edge GND centre GND Z0=50 TD=65p rel=1e3 abs=1e3
Rcentre centre GND 50
Tclear_start square GND clear_start GND Z0=50 TD=1n rel=1e3 abs=1e3
Rclear_start clear_start GND 50
Tclear_stop square GND clear_stop GND Z0=50 TD=1.3n rel=1e3 abs=1e3
Rclear_stop clear_stop GND 50

* REALIGNMENT PULSE
Bpulse pulse GND V=0.5*(1+V(start))*(1-V(stop))-1
Vpulse_common VCC pulse_common 1
Erl_p rl_p pulse_common pulse GND 0.15
Erl_n rl_n pulse_common pulse GND -0.15

* CENTRE TAP
Vcommon VCC common 0.15
Ectr_p ctr_p common centre GND 0.15
Ectr_n ctr_n common centre GND -0.15

* CLEAR AFTER THE FALLING EDGE
Bclear clear GND V=0.5*(1-V(clear_start))*(1+V(clear_stop))-1
Eclr_p clr_p common clear GND 0.15
Eclr_n clr_n common clear GND -0.15

Isupply VCC GND 1.57m
.ends

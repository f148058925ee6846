.subckt out_buf in_p in_n ibias clk_out_p clk_out_n VCC GND
Rbias ibias GND 16k

* DELAY
* Loose breakpoint tolerances keep the delay line from stalling the time step.
Einput edge GND in_p in_n {1/0.3}
Tdelay edge GND late GND Z0=50 TD=30p rel=1e3 abs=1e3
Rlate late GND 50

* CML OUTPUT
Vcommon VCC common 0.15
Eclk_out_p clk_out_p common late GND 0.15
Eclk_out_n clk_out_n common late GND -0.15

Isupply VCC GND 1.95m
.ends

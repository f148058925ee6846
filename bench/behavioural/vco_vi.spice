.subckt vco_vi vctrl ibias isig icc VCC GND
Rbias ibias GND 16k

* The tail split is passed on as voltages, isig carrying VCTRL itself.
Esignal signal GND vctrl GND 1
Rsignal signal isig 1
Ecross cross VCC vctrl GND -1
Rcross cross icc 1

Isupply VCC GND 0.27m
.ends

.subckt lpf vctrl c1 GND
R1 vctrl c1 12k
C1 c1 GND 60p
C2 vctrl GND 1.5p
.ends

.subckt vctrl_mon vctrl code0 code1 code2 code3 code4 en vbg vmid cmp VCC VDD GND

* LADDER
Emiddle middle GND vbg GND {1.25/1.2}
Rmiddle middle vmid 100
Bcode code GND V=(V(code0)>V(VDD)/2)+2*(V(code1)>V(VDD)/2)
+ +4*(V(code2)>V(VDD)/2)+8*(V(code3)>V(VDD)/2)
+ +16*(V(code4)>V(VDD)/2)
Btap tap GND V=(0.65+1.2*V(code)/31)*V(vbg)/1.2

* COMPARATOR
Bcmp cmp GND V=V(VDD)*(V(en)>V(VDD)/2)*(0.5+0.5*tanh((V(vctrl)-V(tap))/0.002))

Isupply VCC GND 0.1m
Isupply_cmos VDD GND 0.02m
.ends

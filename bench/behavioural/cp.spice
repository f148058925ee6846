.subckt cp up dn en preset vpre iref vctrl c1 VCC GND
Riref iref GND 40k

* PUMP
* The current copies the reference input and stops within 0.2 V of either rail.
Bpump GND vctrl I=V(iref)/40k*(V(en)>V(VCC)/2)
+ *((0.5+0.5*tanh((V(up)-V(VCC)/2)/0.2))*(V(vctrl)<V(VCC)-0.2)-(0.5+0.5*tanh((V(dn)-V(VCC)/2)/0.2))*(V(vctrl)>0.2))

* PRESET SWITCHES
Bpreset_vctrl vctrl vpre I=(V(preset)>V(VCC)/2)*(V(vctrl)-V(vpre))/100
Bpreset_c1 c1 vpre I=(V(preset)>V(VCC)/2)*(V(c1)-V(vpre))/100

Isupply VCC GND 0.06m
.ends

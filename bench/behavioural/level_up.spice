.subckt level_up in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 VCC VDD GND
Bout0 out0 GND V=V(VCC)*(V(in0)>V(VDD)/2)
Bout1 out1 GND V=V(VCC)*(V(in1)>V(VDD)/2)
Bout2 out2 GND V=V(VCC)*(V(in2)>V(VDD)/2)
Bout3 out3 GND V=V(VCC)*(V(in3)>V(VDD)/2)
Bout4 out4 GND V=V(VCC)*(V(in4)>V(VDD)/2)
Bout5 out5 GND V=V(VCC)*(V(in5)>V(VDD)/2)
Bout6 out6 GND V=V(VCC)*(V(in6)>V(VDD)/2)
Bout7 out7 GND V=V(VCC)*(V(in7)>V(VDD)/2)
Bout8 out8 GND V=V(VCC)*(V(in8)>V(VDD)/2)
Bout9 out9 GND V=V(VCC)*(V(in9)>V(VDD)/2)

Isupply_cmos VDD GND 0.05m
.ends

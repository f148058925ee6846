.subckt presc45 clk_p clk_n mc_p mc_n ibias out_p out_n VCC GND
.func ramp(x) {min(max(x,0),1)}
Rbias ibias GND 16k

* INPUTS
Bmaster_open_ramp master_open_ramp GND V=ramp((-0.15-V(clk_p)+V(clk_n))/0.1)
Bmaster_open master_open GND V=V(master_open_ramp)*V(master_open_ramp)*(3-2*V(master_open_ramp))
Bslave_open_ramp slave_open_ramp GND V=ramp((V(clk_p)-V(clk_n)+0.1)/0.2)
Bslave_open slave_open GND V=V(slave_open_ramp)*V(slave_open_ramp)*(3-2*V(slave_open_ramp))
Bmodulus modulus GND V=0.5+0.5*tanh((V(mc_p)-V(mc_n))/0.03)

* FLOPS
* The third flop adds one state after 010 when the modulus input is high, so it is sampled once a cycle.
Bmaster1 GND m1 I=0.5*V(master_open)*((0.5-0.5*tanh((V(q2)-0.5)/0.05))*(0.5-0.5*tanh((V(q3)-0.5)/0.05))-V(m1))
Cmaster1 m1 GND 1p
Rmaster1 m1 GND 1g
Bslave1 GND q1 I=0.5*V(slave_open)*(V(m1)-V(q1))
Cslave1 q1 GND 1p
Rslave1 q1 GND 1g
Bmaster2 GND m2 I=0.5*V(master_open)*(0.5+0.5*tanh((V(q1)-0.5)/0.05)-V(m2))
Cmaster2 m2 GND 1p
Rmaster2 m2 GND 1g
Bslave2 GND q2 I=0.5*V(slave_open)*(V(m2)-V(q2))
Cslave2 q2 GND 1p
Rslave2 q2 GND 1g
Bmaster3 GND m3 I=0.5*V(master_open)*((0.5-0.5*tanh((V(q1)-0.5)/0.05))*(0.5+0.5*tanh((V(q2)-0.5)/0.05))*V(modulus)-V(m3))
Cmaster3 m3 GND 1p
Rmaster3 m3 GND 1g
Bslave3 GND q3 I=0.5*V(slave_open)*(V(m3)-V(q3))
Cslave3 q3 GND 1p
Rslave3 q3 GND 1g

* OUTPUT
* Loose breakpoint tolerances keep the delay line from stalling the time step.
Bedge edge GND V=tanh((V(q2)-0.5)/0.1)
Tdelay edge GND late GND Z0=50 TD=31.8p rel=1e3 abs=1e3
Rlate late GND 50

* EDGE SHAPING
* A 10 ps pole gives the output a finite edge that the time step resolves.
Eshape drive GND late GND 1
Rshape drive shaped 10
Cshape shaped GND 1p

* CML OUTPUT
Vcommon VCC common 0.15
Eout_p out_p common shaped GND 0.15
Eout_n out_n common shaped GND -0.15

Isupply VCC GND 1.95m
.ends

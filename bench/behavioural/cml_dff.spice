.subckt cml_dff d_p d_n clk_p clk_n clr_p clr_n ibias q_p q_n VCC GND
.func ramp(x) {min(max(x,0),1)}
Rbias ibias GND 16k

* INPUTS
* The master is shut by the time the clock reaches -0.15 V and the slave opens between -0.14 V and 0.14 V,
* so the two latches are never open together.
Bdata data GND V=0.5+0.5*tanh((V(d_p)-V(d_n))/0.06)
Bmaster_open_ramp master_open_ramp GND V=ramp((-0.15-V(clk_p)+V(clk_n))/0.1)
Bmaster_open master_open GND V=V(master_open_ramp)*V(master_open_ramp)*(3-2*V(master_open_ramp))
Bslave_open_ramp slave_open_ramp GND V=ramp((V(clk_p)-V(clk_n)+0.14)/0.28)
Bslave_open slave_open GND V=V(slave_open_ramp)*V(slave_open_ramp)*(3-2*V(slave_open_ramp))
* Like the transistor flop, clear needs clr_p 0.15 V above clr_n, so both inputs may be tied to VCC
Bclear clear GND V=0.5+0.5*tanh((V(clr_p)-V(clr_n)-0.15)/0.03)

* MASTER
Bmaster GND master I=0.5*((1-V(clear))*V(master_open)*(V(data)-V(master))-V(clear)*V(master))
Cmaster master GND 1p
Rmaster master GND 1g

* SLAVE
* The slave output blends the master into a slowly tracking hold node as the clock opens it, so the
* output edge is an algebraic function of the clock and lands at its zero crossing.
Bhold GND hold I=0.05*((1-V(clear))*V(slave_open)*(V(master)-V(hold))-V(clear)*V(hold))
Chold hold GND 1p
Rhold hold GND 1g
Bedge edge GND V=2*(1-V(clear))*(V(slave_open)*V(master)+(1-V(slave_open))*V(hold))-1

* CLOCK TO OUTPUT
* Loose breakpoint tolerances keep the delay line from stalling the time step.
Tdelay edge GND late GND Z0=50 TD=40p rel=1e3 abs=1e3
Rlate late GND 50
Vcommon VCC common 0.15
Eq_p q_p common late GND 0.15
Eq_n q_n common late GND -0.15

Isupply VCC GND 0.35m
.ends

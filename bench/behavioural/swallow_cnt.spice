.subckt swallow_cnt clk p0 p1 s0 s1 mc tc VDD GND
.func ramp(x) {min(max(x,0),1)}

* PROGRAM
Bperiod period GND V=6+(V(p0)>V(VDD)/2)+2*(V(p1)>V(VDD)/2)
Bswallow swallow GND V=(V(s0)>V(VDD)/2)+2*(V(s1)>V(VDD)/2)

* COUNT
* The state is the count itself, held as a voltage, and it wraps to 0 after period-1.
Bmaster_open_ramp master_open_ramp GND V=ramp((V(VDD)/2-0.3-V(clk))/0.2)
Bmaster_open master_open GND V=V(master_open_ramp)*V(master_open_ramp)*(3-2*V(master_open_ramp))
Bslave_open_ramp slave_open_ramp GND V=ramp((V(clk)-V(VDD)/2+0.2)/0.4)
Bslave_open slave_open GND V=V(slave_open_ramp)*V(slave_open_ramp)*(3-2*V(slave_open_ramp))
Bmaster GND master I=0.5*V(master_open)*((V(count)+1)*(0.5-0.5*tanh((V(count)-V(period)+1.5)/0.05))-V(master))
Cmaster master GND 1p
Rmaster master GND 1g
Bslave GND count I=0.5*V(slave_open)*(V(master)-V(count))
Cslave count GND 1p
Rslave count GND 1g

* OUTPUTS
* Loose breakpoint tolerances keep the delay lines from stalling the time step, and a 10 ps pole
* after each line gives the output an edge that the time step resolves.
Bterminal terminal GND V=0.5-0.5*tanh((V(count)-0.5)/0.05)
Tterminal terminal GND terminal_late GND Z0=50 TD=100p rel=1e3 abs=1e3
Rterminal terminal_late GND 50
Eterminal_shape terminal_drive GND terminal_late GND 1
Rterminal_shape terminal_drive terminal_shaped 10
Cterminal_shape terminal_shaped GND 1p
Btc tc GND V=V(VDD)*V(terminal_shaped)

Bmodulus modulus GND V=0.5+0.5*tanh((V(swallow)-0.5-V(count))/0.05)
Tmodulus modulus GND modulus_late GND Z0=50 TD=100p rel=1e3 abs=1e3
Rmodulus modulus_late GND 50
Emodulus_shape modulus_drive GND modulus_late GND 1
Rmodulus_shape modulus_drive modulus_shaped 10
Cmodulus_shape modulus_shaped GND 1p
Bmc mc GND V=V(VDD)*V(modulus_shaped)

Isupply_cmos VDD GND 0.65m
.ends

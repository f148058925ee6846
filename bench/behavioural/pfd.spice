.subckt pfd ref fb up dn pe_big VCC VDD GND
.func ramp(x) {min(max(x,0),1)}

* INPUTS
* A master opens only after its clock has fallen below 0.3 V, clear of the slave window.
Bref_clock_ramp ref_clock_ramp GND V=ramp((V(ref)-V(VDD)/2+0.2)/0.4)
Bref_clock ref_clock GND V=V(ref_clock_ramp)*V(ref_clock_ramp)*(3-2*V(ref_clock_ramp))
Bfb_clock_ramp fb_clock_ramp GND V=ramp((V(fb)-V(VDD)/2+0.2)/0.4)
Bfb_clock fb_clock GND V=V(fb_clock_ramp)*V(fb_clock_ramp)*(3-2*V(fb_clock_ramp))
Bref_open_ramp ref_open_ramp GND V=ramp((V(VDD)/2-0.3-V(ref))/0.2)
Bref_open ref_open GND V=V(ref_open_ramp)*V(ref_open_ramp)*(3-2*V(ref_open_ramp))
Bfb_open_ramp fb_open_ramp GND V=ramp((V(VDD)/2-0.3-V(fb))/0.2)
Bfb_open fb_open GND V=V(fb_open_ramp)*V(fb_open_ramp)*(3-2*V(fb_open_ramp))

* UP FLOP
* Each flop output blends its master into a slow hold node as the clock rises, so both edges of a pulse
* are algebraic functions of the clock and the reset and do not depend on the time step.
Bup_master GND up_master I=0.5*(V(ref_open)*(1-V(up_master))-V(reset)*V(up_master))
Cup_master up_master GND 1p
Rup_master up_master GND 1g
Bup_hold GND up_hold I=0.05*(1-V(reset))*V(ref_clock)*(V(up_master)-V(up_hold))-0.5*V(reset)*V(up_hold)
Cup_hold up_hold GND 1p
Rup_hold up_hold GND 1g
Bup_state up_state GND V=(1-V(reset))*(V(ref_clock)*V(up_master)+(1-V(ref_clock))*V(up_hold))

* DOWN FLOP
Bdn_master GND dn_master I=0.5*(V(fb_open)*(1-V(dn_master))-V(reset)*V(dn_master))
Cdn_master dn_master GND 1p
Rdn_master dn_master GND 1g
Bdn_hold GND dn_hold I=0.05*(1-V(reset))*V(fb_clock)*(V(dn_master)-V(dn_hold))-0.5*V(reset)*V(dn_hold)
Cdn_hold dn_hold GND 1p
Rdn_hold dn_hold GND 1g
Bdn_state dn_state GND V=(1-V(reset))*(V(fb_clock)*V(dn_master)+(1-V(fb_clock))*V(dn_hold))

* RESET DELAY
* Loose breakpoint tolerances keep the delay lines from stalling the time step.
Bboth both GND V=V(up_state)*V(dn_state)
Treset both GND reset GND Z0=50 TD=100p rel=1e3 abs=1e3
Rreset reset GND 50

* OUTPUTS
Bup up GND V=V(VCC)*V(up_state)
Bdn dn GND V=V(VCC)*V(dn_state)

* LARGE ERROR FLAG
* An output still high 250 ps after it rose means an error above 150 ps. The flag is taken over on each
* reset and cleared 50 ps later, so the result of a comparison holds until the next one ends. Every line
* is driven from a source node, because a line input would load a latch node.
Tup_long up_state GND up_long GND Z0=50 TD=250p rel=1e3 abs=1e3
Rup_long up_long GND 50
Tdn_long dn_state GND dn_long GND Z0=50 TD=250p rel=1e3 abs=1e3
Rdn_long dn_long GND 50
Bwide wide GND V=V(up_state)*V(up_long)+V(dn_state)*V(dn_long)
Treset_late both GND reset_late GND Z0=50 TD=150p rel=1e3 abs=1e3
Rreset_late reset_late GND 50
Bflag GND flag I=0.5*(V(wide)*(1-V(flag))-V(reset_late)*V(flag))
Cflag flag GND 1p
Rflag flag GND 1g
Bflag_master GND flag_master I=0.5*(1-V(reset))*(V(flag)-V(flag_master))
Cflag_master flag_master GND 1p
Rflag_master flag_master GND 1g
Bflag_slave GND flag_slave I=0.5*V(reset)*(V(flag_master)-V(flag_slave))
Cflag_slave flag_slave GND 1p
Rflag_slave flag_slave GND 1g
Bpe_big pe_big GND V=V(VDD)*(0.5+0.5*tanh((V(flag_slave)-0.5)/0.05))

Isupply_cmos VDD GND 0.4m
Isupply VCC GND 0.04m
.ends

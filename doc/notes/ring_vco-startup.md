# ring_vco: start-up in the testbench

An initial condition on the stage 0 outputs made the operating point fail with a time step too small in the isig mirror input. The forced outputs pull the tail nodes away from the mirror's own solution. The testbench now starts from the ring's balanced operating point and kicks it with a 60 ps, 0.3 mA current pulse into ph0n.

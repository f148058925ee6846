.subckt ring_divider isig icc vctrl rl_p rl_n fbq_p fbq_n VCC VDD GND
.param centre=2.8 gain=0.6 vnominal=1.25 ratio=28 delay=0.1 first=3 reference=10 offset=0
+ idle=-0.3 peak=0.3 weight=0.05 polarity=1 steepness=117 vsig=1.5 vcc_load=1.5 ivcc=0 ivdd=0

* Correction per pulse in ring cycles (positive: edges later) against the pulse centre's position
* after the rising crossing, in cycles. The bench replaces this line with the table of its corner.
.func correction(x) {0.3*(x-0.15)}

* INPUT LOADS
Visig isig GND {vsig}
Vicc icc GND {vcc_load}

* FREQUENCY IN GHZ
Bfreq freq GND V={centre}+{gain}*(V(vctrl)-{vnominal})

* PHASE DEVIATION IN CYCLES
* The ring's phase is centre*time + offset + theta + kick. Theta stays small, so the integrator keeps
* its precision over a long run, and the operating point holds it at zero.
Bphase GND theta I=(time > 0) ? 1m*(V(freq)-{centre}-V(pull)) : -1m*V(theta)
Cphase theta GND 1p
Rphase theta GND 1t

* REALIGNMENT
* The position comes from the phase projected to the centre of the current pulse, whose times are known
* from the reference, so every pulse applies the correction of its own centre, as measured on the ring
* bench. Theta gives up the correction while the pulse is high and kick holds it back, so the position
* stays put during the pulse. Kick drains with a 30 ps time constant once the pulse has ended. A faster
* drain runs the phase backwards for a few ps, and a feedback edge that falls just after a pulse then
* glitches and stops the cml2cmos that it drives.
Bgate gate GND V=min(max((V(rl_p)-V(rl_n)-{idle})/({peak}-{idle}),0),1)
Bwindow window GND V=min(max((V(gate)-0.05)/0.9,0),1)
Bpulse pulse_time GND V={first}+{reference}*floor((time*1e9-{first})/{reference}+0.5)
Bprojected projected GND V={centre}*time*1e9+{offset}+V(theta)+V(kick)+V(freq)*(V(pulse_time)-time*1e9)
Bposition position GND V=V(projected)-floor(V(projected))
Bpull pull GND V=correction(V(position))*V(window)/{weight}
Bkick GND kick I=1m*V(pull)-0.033*min(max((0.05-V(gate))/0.05,0),1)*V(kick)
Ckick kick GND 1p
Rkick kick GND 1g

* DIVIDER
* The retimed feedback edge follows the ring's rising crossing by delay (ns), once every ratio cycles.
* Steepness sets the edge's rise time, which the bench matches to the flop's own. The feedback
* cml2cmos stopped settling runs with a time step too small when a sharper edge fell in one time step.
Bdivided divided GND V=({centre}*time*1e9+{offset}+V(theta)+V(kick)-V(freq)*{delay})/{ratio}
Bfeedback feedback GND V={polarity}*tanh({steepness}*sin(2*pi*V(divided)))
Vcommon VCC common 0.15
Efbq_p fbq_p common feedback GND 0.15
Efbq_n fbq_n common feedback GND -0.15

* SUPPLY CURRENT OF THE BLOCKS REPLACED
Isupply_vcc VCC GND {ivcc}
Isupply_vdd VDD GND {ivdd}
.ends

cml2cmos: delay, edges and current into the detector input at 800 MHz

.param fin=800e6
.param tin={1/fin}
.param edge=50p

* SUPPLIES AND BIAS
Vcc VCC 0 {vcc}
Vdd VDD 0 {vdd}
Vcvt VCCX 0 {vcc}
Vdvt VDDX 0 {vdd}
Iref VCC ibref 50u
Ifb VCC ibfb 50u

* CML CLOCK THROUGH 50 OHM
Vinp srcp 0 PULSE({vcc-0.3} {vcc} 0 {edge} {edge} {tin/2-edge} {tin})
Vinn srcn 0 PULSE({vcc} {vcc-0.3} 0 {edge} {edge} {tin/2-edge} {tin})
Rinp srcp in_p 50
Rinn srcn in_n 50

* TWO COPIES INTO THE TWO DETECTOR INPUTS, THE FIRST ON ITS OWN SUPPLIES
Xref in_p in_n ibref ref VCCX VDDX 0 cml2cmos
Xfb in_p in_n ibfb fb VCC VDD 0 cml2cmos
Xpfd ref fb up dn pe_big VCC VDD 0 pfd

.tran 4p 12n 0 4p
.options method=trap

.meas tran delay_rise trig v(in_p) val={vcc-0.15} rise=5 targ v(ref) val={vdd/2} rise=5
.meas tran delay_fall trig v(in_p) val={vcc-0.15} fall=5 targ v(ref) val={vdd/2} fall=5
.meas tran rise_ps_s trig v(ref) val={0.2*vdd} rise=5 targ v(ref) val={0.8*vdd} rise=5
.meas tran fall_ps_s trig v(ref) val={0.8*vdd} fall=5 targ v(ref) val={0.2*vdd} fall=5
.meas tran high_time trig v(ref) val={vdd/2} rise=5 targ v(ref) val={vdd/2} fall=5
.meas tran out_max max v(ref) from=5n to=12n
.meas tran out_min min v(ref) from=5n to=12n
.meas tran icc avg i(Vcvt) from=5n to=10n
.meas tran idd avg i(Vdvt) from=5n to=10n
.meas tran delay_rise_ps param='delay_rise*1e12'
.meas tran delay_fall_ps param='delay_fall*1e12'
.meas tran rise_ps param='rise_ps_s*1e12'
.meas tran fall_ps param='fall_ps_s*1e12'
.meas tran duty_pct param='100*high_time/tin'
.meas tran vcc_mw param='-1000*icc*vcc'
.meas tran vdd_mw param='-1000*idd*vdd'

.control
set num_threads=1
run
* Batch mode runs the deck again after this block unless it quits here.
quit
.endc

.end

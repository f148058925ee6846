ref_buf testbench, 100 MHz CMOS reference into the pulse generator
.param fref=100e6 per={1/fref} edge=100p duty=0.5
.option method=trap rshunt=1e9
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vccr vccr 0 {vcc}
Vddr vddr 0 {vdd}

* REFERENCE, 50 OHM SOURCE
Vref src 0 PULSE(0 {vdd} 1n {edge} {edge} {duty*per-edge} {per})
Rref src ref_in 50

* BUFFER UNDER TEST AND ITS LOAD
Ir vcc ibr 50u
Xref ref_in ibr ref_p ref_n vccr vddr 0 ref_buf
Ip vcc ibp 50u
Xpg ref_p ref_n ibp rl_p rl_n ctr_p ctr_n clr_p clr_n vcc 0 rl_pulsegen
Crp rl_p 0 30f
Crn rl_n 0 30f
Ccp ctr_p 0 10f
Ccn ctr_n 0 10f
Ckp clr_p 0 10f
Ckn clr_n 0 10f

* An ideal 50 uA source into a bias diode at 0 V overflows the first Newton step,
* so every bias input starts near its diode voltage.
.nodeset v(ibr)=1 v(ibp)=1

.control
set num_threads=1
tran 5p 22n
let vr = v(ref_p) - v(ref_n)
meas tran tin_r when v(ref_in)=0.6 rise=2
meas tran tin_f when v(ref_in)=0.6 fall=2
meas tran tout_r when vr=0 rise=2
meas tran tout_f when vr=0 fall=2
let delay_rise_ps = (tout_r - tin_r) * 1e12
let delay_fall_ps = (tout_f - tin_f) * 1e12
meas tran t20 when vr=-0.18 rise=2
meas tran t80 when vr=0.18 rise=2
let rise_20_80_ps = (t80 - t20) * 1e12
meas tran vhi max v(ref_p) from=12n to=15n
meas tran vlo min v(ref_p) from=16n to=20n
let swing_mv = (vhi - vlo) * 1e3
let vce_switch_a = v(xref.ca) - v(xref.ce)
let vce_switch_b = v(xref.cb) - v(xref.ce)
meas tran vce_a_max max vce_switch_a
meas tran vce_b_max max vce_switch_b
let vce_cascode = v(ref_p) - v(xref.cb)
meas tran vce_cascode_max max vce_cascode
meas tran icc avg i(Vccr) from=11n to=21n
meas tran idd avg i(Vddr) from=11n to=21n
meas tran vc avg v(vccr) from=11n to=21n
meas tran vd avg v(vddr) from=11n to=21n
let vcc_current_ma = -icc * 1e3
let vdd_current_ua = -idd * 1e6
let power_mw = (-icc * vc - idd * vd) * 1e3
echo delay_rise_ps = $&delay_rise_ps
echo delay_fall_ps = $&delay_fall_ps
echo rise_20_80_ps = $&rise_20_80_ps
echo swing_mv = $&swing_mv
echo vce_switch_a_max = $&vce_a_max
echo vce_switch_b_max = $&vce_b_max
echo vce_cascode_max = $&vce_cascode_max
echo vcc_current_ma = $&vcc_current_ma
echo vdd_current_ua = $&vdd_current_ua
echo power_mw = $&power_mw
.endc
.end

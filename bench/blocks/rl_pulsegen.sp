rl_pulsegen testbench, fed by ref_buf, pulse into the ring's realignment inputs
.param fref=100e6 per={1/fref} edge=100p duty=0.5
.option method=trap rshunt=1e9
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vccp vccp 0 {vcc}

* REFERENCE THROUGH REF_BUF
Vref src 0 PULSE(0 {vdd} 1n {edge} {edge} {duty*per-edge} {per})
Rref src ref_in 50
Ir vcc ibr 50u
Xref ref_in ibr ref_p ref_n vcc vdd 0 ref_buf

* PULSE GENERATOR UNDER TEST
Ip vcc ibp 50u
Xpg ref_p ref_n ibp rl_p rl_n ctr_p ctr_n clr_p clr_n vccp 0 rl_pulsegen

* LOADS
* realignment pair bases of ring stage 0, estimated at 30 fF per side
Crp rl_p 0 30f
Crn rl_n 0 30f
* ctr into the replica ring_buf and flop, clr into the flop's clear and d_n
Ib vcc ibb 50u
Xbuf ctr_p ctr_n ibb ck_p ck_n vcc 0 ring_buf
Id vcc ibd 50u
Xdff vcc clr_p ck_p ck_n clr_p clr_n ibd q_p q_n vcc 0 cml_dff
Cqp q_p 0 20f
Cqn q_n 0 20f

* An ideal 50 uA source into a bias diode at 0 V overflows the first Newton step,
* so every bias input starts near its diode voltage.
.nodeset v(ibr)=1 v(ibp)=1 v(ibb)=1 v(ibd)=1

.control
set num_threads=1
tran 2p 22n
let vrl = v(rl_p) - v(rl_n)
let vctr = v(ctr_p) - v(ctr_n)
let vclr = v(clr_p) - v(clr_n)
let vref = v(ref_p) - v(ref_n)

* PULSE
meas tran tref when vref=0 rise=2
meas tran tp_r when vrl=0 rise=2
meas tran tp_f when vrl=0 fall=2
meas tran tctr when vctr=0 rise=2
let pulse_width_ps = (tp_f - tp_r) * 1e12
let ref_to_pulse_ps = (tp_r - tref) * 1e12
let ctr_minus_centre_ps = (tctr - (tp_r + tp_f) / 2) * 1e12
meas tran rl_high max v(rl_p) from=10n to=12n
meas tran rl_low min v(rl_p) from=10n to=12n
meas tran rlpk max vrl from=10n to=12n

* CLEAR
meas tran tin_f when v(ref_in)=0.6 fall=2
meas tran tclr_r when vclr=0.2 rise=1 from=12n
meas tran tclr_f when vclr=0.2 fall=1 from=12n
meas tran clr_peak max vclr from=12n to=20n
meas tran clr_idle avg vclr from=19n to=21n
let clr_delay_ps = (tclr_r - tin_f) * 1e12
let clr_width_ps = (tclr_f - tclr_r) * 1e12

* SUPPLY
meas tran icc avg i(Vccp) from=11n to=21n
meas tran vc avg v(vccp) from=11n to=21n
let current_ma = -icc * 1e3
let power_mw = -icc * vc * 1e3
echo pulse_width_ps = $&pulse_width_ps
echo ref_to_pulse_ps = $&ref_to_pulse_ps
echo ctr_minus_centre_ps = $&ctr_minus_centre_ps
echo rl_high_v = $&rl_high
echo rl_low_v = $&rl_low
echo rl_peak_diff_v = $&rlpk
echo clr_delay_ps = $&clr_delay_ps
echo clr_width_ps = $&clr_width_ps
echo clr_peak_v = $&clr_peak
echo clr_idle_v = $&clr_idle
echo current_ma = $&current_ma
echo power_mw = $&power_mw
wrdata pulse.txt v(rl_p) v(rl_n) v(ctr_p) v(ctr_n) v(clr_p) v(clr_n) v(q_p) v(q_n)
.endc
.end

Reference replica path testbench, ref_buf to rl_pulsegen to ring_buf to the cleared cml_dff
.option method=trap rshunt=1e9
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* REFERENCE, 50 OHM, 100 PS EDGES, DUTY 40 AND 60 PERCENT
Vref src 0 PWL(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 11n 0 11.1n {vdd} 17n {vdd} 17.1n 0
+ 21n 0 21.1n {vdd} 25n {vdd} 25.1n 0 31n 0 31.1n {vdd} 37n {vdd} 37.1n 0)
Rref src ref_in 50

* PATH
Ir vcc ibr 50u
Xref ref_in ibr ref_p ref_n vcc vdd 0 ref_buf
Ip vcc ibp 50u
Xpg ref_p ref_n ibp rl_p rl_n ctr_p ctr_n clr_p clr_n vcc 0 rl_pulsegen
Crp rl_p 0 30f
Crn rl_n 0 30f
Ib vcc ibb 50u
Xbuf ctr_p ctr_n ibb ck_p ck_n vcc 0 ring_buf
Id vcc ibd 50u
Xdff vcc clr_p ck_p ck_n clr_p clr_n ibd q_p q_n vcc 0 cml_dff
Ik vcc ibk 50u
Xconv q_p q_n ibk ref_pfd vcc vdd 0 cml2cmos
* start the replica cleared, so the operating point does not settle on the flop's balance point
.ic v(q_p)={vcc-0.3} v(q_n)={vcc}

* An ideal 50 uA source into a bias diode at 0 V overflows the first Newton step,
* so every bias input starts near its diode voltage.
.nodeset v(ibr)=1 v(ibp)=1 v(ibb)=1 v(ibd)=1 v(ibk)=1

.control
set num_threads=1
tran 5p 40n
let vq = v(q_p) - v(q_n)
let vrl = v(rl_p) - v(rl_n)
meas tran r1 when vq=0 rise=1
meas tran r2 when vq=0 rise=2
meas tran r3 when vq=0 rise=3
meas tran r4 when vq=0 rise=4
meas tran f1 when vq=0 fall=1
meas tran f4 when vq=0 fall=4
meas tran p1 when vrl=0 rise=1
meas tran p4 when vrl=0 rise=4
meas tran c1 when v(ref_pfd)=0.6 rise=1
meas tran c4 when v(ref_pfd)=0.6 rise=4
* RELEASED CLEAR AT THE CTR EDGE
let vctr = v(ctr_p) - v(ctr_n)
let clock_high = (v(xdff.ckp) + v(xdff.ckn)) / 2 + abs(v(xdff.ckp) - v(xdff.ckn)) / 2
let released = clock_high - v(xdff.clrv)
meas tran e2 when vctr=0 rise=2
meas tran e4 when vctr=0 rise=4
meas tran released2 find released at=$&e2
meas tran released4 find released at=$&e4
let q_rise_spacing_ns = (r4 - r1) / 3 * 1e9
let pulse_spacing_ns = (p4 - p1) / 3 * 1e9
let ref_pfd_spacing_ns = (c4 - c1) / 3 * 1e9
let pulse_to_q_ps = (r1 - p1) * 1e12
let q_high_first_ns = (f1 - r1) * 1e9
let q_high_last_ns = (f4 - r4) * 1e9
let ref_pfd_after_q_ps = (c1 - r1) * 1e12
echo q_rise_spacing_ns = $&q_rise_spacing_ns
echo pulse_spacing_ns = $&pulse_spacing_ns
echo ref_pfd_spacing_ns = $&ref_pfd_spacing_ns
echo pulse_to_q_ps = $&pulse_to_q_ps
echo q_high_first_ns = $&q_high_first_ns
echo q_high_last_ns = $&q_high_last_ns
echo ref_pfd_after_q_ps = $&ref_pfd_after_q_ps
echo released_clear_margin_v = $&released2
echo released_clear_margin_last_v = $&released4
wrdata replica.txt v(q_p) v(q_n) v(ref_pfd) v(rl_p) v(rl_n)
.endc
.end

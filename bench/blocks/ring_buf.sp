ring_buf testbench, 3.2 GHz clock into the retimer flop, the prescaler and the output buffer
.param fclk=3.2e9 per={1/fclk} edge=30p
.option method=trap rshunt=1e9
Vcc vcc 0 {vcc}
Vcca vcca 0 {vcc}
Vccb vccb 0 {vcc}
Vccc vccc 0 {vcc}

* CML CLOCK, 50 OHM SOURCE
Vsp sp 0 PULSE({vcc-0.3} {vcc} 0 {edge} {edge} {per/2-edge} {per})
Vsn sn 0 PULSE({vcc} {vcc-0.3} 0 {edge} {edge} {per/2-edge} {per})
Rsp sp in_p 50
Rsn sn in_n 50

* BUFFERS UNDER TEST
Ia vcc iba 50u
Ib vcc ibb 50u
Ic vcc ibc 50u
Xa in_p in_n iba ra_p ra_n vcca 0 ring_buf
Xb in_p in_n ibb rb_p rb_n vccb 0 ring_buf
Xc in_p in_n ibc rc_p rc_n vccc 0 ring_buf

* LOADS
* retimer flop toggling with its unused clear tied to VCC, then the detector's converter
Id vcc ibd 50u
Xdff qn qp ra_p ra_n vcc vcc ibd qp qn vcc 0 cml_dff
.ic v(qp)=2.5 v(qn)=2.2
Ik vcc ibk 50u
Xconv qp qn ibk qcmos vcc vdd 0 cml2cmos
Vdd vdd 0 {vdd}
* prescaler dividing by 4
Ip vcc ibp 50u
Vmc mc_low 0 {vcc-0.3}
Xpsc rb_p rb_n mc_low vcc ibp po_p po_n vcc 0 presc45
Io vcc ibo 50u
Xout rc_p rc_n ibo ck_p ck_n vcc 0 out_buf
Cop ck_p 0 150f
Con ck_n 0 150f

* An ideal 50 uA source into a bias diode at 0 V overflows the first Newton step,
* so every bias input starts near its diode voltage.
.nodeset v(iba)=1 v(ibb)=1 v(ibc)=1 v(ibd)=1 v(ibk)=1 v(ibp)=1 v(ibo)=1

.control
set num_threads=1
tran 2p 10n
let vin = v(in_p) - v(in_n)
let va = v(ra_p) - v(ra_n)
let vb = v(rb_p) - v(rb_n)
let vc = v(rc_p) - v(rc_n)
meas tran tin_r when vin=0 rise=20
meas tran tin_f when vin=0 fall=20
meas tran ta_r when va=0 rise=20
meas tran ta_f when va=0 fall=20
meas tran tb_r when vb=0 rise=20
meas tran tc_r when vc=0 rise=20
let delay_retimer_ps = (ta_r - tin_r) * 1e12
let delay_retimer_fall_ps = (ta_f - tin_f) * 1e12
let delay_prescaler_ps = (tb_r - tin_r) * 1e12
let delay_output_ps = (tc_r - tin_r) * 1e12
meas tran swing_hi max v(ra_p) from=8n to=10n
meas tran swing_lo min v(ra_p) from=8n to=10n
let swing_mv = (swing_hi - swing_lo) * 1e3
meas tran t20 when va=-0.18 rise=20
meas tran t80 when va=0.18 rise=20
let rise_20_80_ps = (t80 - t20) * 1e12
meas tran icc_a avg i(Vcca) from=5n to=10n
meas tran vsup avg v(vcca) from=5n to=10n
let current_ma = -icc_a * 1e3
let power_mw = -icc_a * vsup * 1e3
echo delay_retimer_ps = $&delay_retimer_ps
echo delay_retimer_fall_ps = $&delay_retimer_fall_ps
echo delay_prescaler_ps = $&delay_prescaler_ps
echo delay_output_ps = $&delay_output_ps
echo swing_mv = $&swing_mv
echo rise_20_80_ps = $&rise_20_80_ps
echo current_ma = $&current_ma
echo power_mw = $&power_mw
.endc
.end

rl_pulsegen testbench, fed by ref_buf, pulse into the running ring's realignment inputs
.param fref=100e6 per={1/fref} edge=100p duty=0.5
.option method=trap rshunt=1e9

* SUPPLIES
* The blocks' supplies ramp from zero in 0.5 ns, ahead of the first reference edge, because the operating
* point with the bias block fails on full supplies. The bias block sits on its own steady supplies so that
* the operating point solves its loop.
* The ring, vco_vi, level_up and the ring's buffers sit on a steady supply (vcco), so that the operating
* point settles vco_vi's mirror gate. From a ramp it takes over 100 ns, and rl_pulsegen's replica stages
* mirror their tails from isig and icc.
Vcc vcc 0 PWL(0 0 0.5n {vcc})
Vdd vdd 0 PWL(0 0 0.5n {vdd})
Vccp vccp 0 PWL(0 0 0.5n {vcc})
Vcc_bias vcc_bias 0 {vcc}
Vcco vcco 0 {vcc}
Vdd_bias vdd_bias 0 {vdd}

* BIAS
Xbias vdd_bias ib_vco ib_rlp ib_ref ib_rb0 ib_rb1 ib_rb2 ib_rb3 sp sp sp ib_dff2 sp sp ib_c2c2 sp sp sp iref_cp vbg vcc_bias vdd_bias 0 bias
XMsp sp sp 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=8
XMcp iref_cp iref_cp 0 0 sg13_hv_nmos w=4e-6 l=1e-6 ng=1 m=1
Cvbg vbg 0 20f

* REFERENCE THROUGH REF_BUF
Vref src 0 PULSE(0 {vdd} 1n {edge} {edge} {duty*per-edge} {per})
Rref src ref_in 50
Xref ref_in ib_ref ref_p ref_n vcc vdd 0 ref_buf

* PULSE GENERATOR
Xpg ref_p ref_n ib_rlp isig icc b0h b1h b2h b3h b4h rl_p rl_n ctr_p ctr_n clr_p clr_n vccp 0 rl_pulsegen

* REPLICA PATH
* ctr into the replica ring_buf and flop, clr into the flop's clear and d_n, q to the detector's converter
Xrb_rep ctr_p ctr_n ib_rb3 ck_p ck_n vcc 0 ring_buf
Xdff vcc clr_p ck_p ck_n clr_p clr_n ib_dff2 q_p q_n vcc 0 cml_dff
Xc2c_ref q_p q_n ib_c2c2 ref_pfd vcc vdd 0 cml2cmos

* RING
* rl drives stage 0's realignment pairs. VCTRL is held on C1 and reaches vco_vi through R1 and C2 of the
* loop filter, because over a few reference cycles the pump moves C1 by well under a millivolt.
* The band puts the ring near 3.2 GHz at each corner, with strength 8.
.param band={vcc < 2.45 ? 2 : (vcc > 2.55 ? 17 : 9)}
.param b0={floor(band/1)-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)-2*floor(band/8)}
.param b3={floor(band/8)-2*floor(band/16)} b4={floor(band/16)-2*floor(band/32)}
Vctrl c1 0 1.3
Xlpf vctrl c1 0 lpf
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}
Vb3 band3 0 {b3*vdd}
Vb4 band4 0 {b4*vdd}
Vs3 rs3 0 {vdd}
Xlvl band0 band1 band2 band3 band4 0 0 0 rs3 0 b0h b1h b2h b3h b4h rs0h rs1h rs2h rs3h spare0h vcco vdd 0 level_up
Xvi vctrl ib_vco isig icc vcco 0 vco_vi
Xring isig icc b0h b1h b2h b3h b4h rl_p rl_n rs0h rs1h rs2h rs3h ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vcco 0 ring_vco
Xrb_ret ph0p ph0n ib_rb0 retclk_p retclk_n vcco 0 ring_buf
Xrb_psc ph1p ph1n ib_rb1 pscclk_p pscclk_n vcco 0 ring_buf
Xrb_out ph3p ph3n ib_rb2 outclk_p outclk_n vcco 0 ring_buf
* the flop, prescaler and output buffer behind the ring buffers, an estimated 20 fF each
Cret_p retclk_p 0 20f
Cret_n retclk_n 0 20f
Cpsc_p pscclk_p 0 20f
Cpsc_n pscclk_n 0 20f
Cout_p outclk_p 0 20f
Cout_n outclk_n 0 20f
Ikick ph0n 0 PULSE(0 0.3m 0.6n 20p 20p 60p 1)

* WIRE LOADS
Xw_ref_in ref_in 0 cparasitic C=30f
Xw_ref_p ref_p 0 cparasitic C=15f
Xw_ref_n ref_n 0 cparasitic C=15f
Xw_rl_p rl_p 0 cparasitic C=15f
Xw_rl_n rl_n 0 cparasitic C=15f
Xw_ctr_p ctr_p 0 cparasitic C=8f
Xw_ctr_n ctr_n 0 cparasitic C=8f
Xw_clr_p clr_p 0 cparasitic C=8f
Xw_clr_n clr_n 0 cparasitic C=8f
Xw_ctrb_p ck_p 0 cparasitic C=8f
Xw_ctrb_n ck_n 0 cparasitic C=8f
Xw_refq_p q_p 0 cparasitic C=8f
Xw_refq_n q_n 0 cparasitic C=8f
Xw_ref_pfd ref_pfd 0 cparasitic C=15f
Xw_vctrl vctrl 0 cparasitic C=30f
Xw_c1 c1 0 cparasitic C=8f
Xw_isig isig 0 cparasitic C=15f
Xw_icc icc 0 cparasitic C=15f
Xw_ph0p ph0p 0 cparasitic C=8f
Xw_ph0n ph0n 0 cparasitic C=8f
Xw_ph1p ph1p 0 cparasitic C=8f
Xw_ph1n ph1n 0 cparasitic C=8f
Xw_ph2p ph2p 0 cparasitic C=8f
Xw_ph2n ph2n 0 cparasitic C=8f
Xw_ph3p ph3p 0 cparasitic C=8f
Xw_ph3n ph3n 0 cparasitic C=8f
Xw_retclk_p retclk_p 0 cparasitic C=8f
Xw_retclk_n retclk_n 0 cparasitic C=8f
Xw_pscclk_p pscclk_p 0 cparasitic C=8f
Xw_pscclk_n pscclk_n 0 cparasitic C=8f
Xw_outclk_p outclk_p 0 cparasitic C=15f
Xw_outclk_n outclk_n 0 cparasitic C=15f
Xw_b0h b0h 0 cparasitic C=4f
Xw_b1h b1h 0 cparasitic C=4f
Xw_b2h b2h 0 cparasitic C=4f
Xw_b3h b3h 0 cparasitic C=4f
Xw_b4h b4h 0 cparasitic C=4f
Xw_rs0h rs0h 0 cparasitic C=4f
Xw_rs1h rs1h 0 cparasitic C=4f
Xw_rs2h rs2h 0 cparasitic C=4f
Xw_rs3h rs3h 0 cparasitic C=4f
Xw_ib_vco ib_vco 0 cparasitic C=15f
Xw_ib_rlp ib_rlp 0 cparasitic C=15f
Xw_ib_ref ib_ref 0 cparasitic C=15f
Xw_ib_rb0 ib_rb0 0 cparasitic C=15f
Xw_ib_rb1 ib_rb1 0 cparasitic C=15f
Xw_ib_rb2 ib_rb2 0 cparasitic C=15f
Xw_ib_rb3 ib_rb3 0 cparasitic C=15f
Xw_ib_dff2 ib_dff2 0 cparasitic C=15f
Xw_ib_c2c2 ib_c2c2 0 cparasitic C=15f

.control
set num_threads=1
tran 2p 22n
let vrl = v(rl_p) - v(rl_n)
let vctr = v(ctr_p) - v(ctr_n)
let vclr = v(clr_p) - v(clr_n)
let vref = v(ref_p) - v(ref_n)

* PULSE
meas tran tin_r when v(ref_in)=0.6 rise=2
meas tran tref when vref=0 rise=1 from=$&tin_r
meas tran tp_r when vrl=0 rise=1 from=$&tref
meas tran tp_f when vrl=0 fall=1 from=$&tp_r
meas tran tctr when vctr=0 rise=1 from=$&tref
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

ring_buf testbench, ring phases at 3.2 GHz into the retimer flop, the prescaler and the output buffer
.param fclk=3.2e9 tin={1/fclk}
.option method=trap rshunt=1e9

* RING PHASE LEVELS AT THE CORNER
* Top level and swing of the ring phases near 3.2 GHz on the ring_vco testbench: band 9 at typical, 2 at slow
* and 17 at fast, VCTRL 1.3 V, strength 0. The shape is the typical one, within 6 mV of the others.
.param ring_top={vcc < 2.45 ? 0.0142 : 0.0160}
.param ring_swing={vcc < 2.45 ? 0.2500 : (vcc > 2.55 ? 0.2940 : 0.2650)}

* SUPPLIES
* The blocks' supplies ramp from zero, because the operating point with the bias block fails on full
* supplies. The bias block sits on its own steady supplies so that the operating point solves its loop.
Vcc vcc 0 PWL(0 0 1n {vcc})
Vdd vdd 0 PWL(0 0 1n {vdd})
Vcca vcca 0 PWL(0 0 1n {vcc})
Vccb vccb 0 PWL(0 0 1n {vcc})
Vccc vccc 0 PWL(0 0 1n {vcc})
Vcc_bias vcc_bias 0 {vcc}
Vdd_bias vdd_bias 0 {vdd}

* BIAS
Xbias vdd_bias sp sp sp iba ibb ibc sp ibp sp ibd1 sp ibk0 ibk1 sp ibm0 ibm1 ibo iref_cp vbg vcc_bias vdd_bias 0 bias
XMsp sp sp 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=7
XMcp iref_cp iref_cp 0 0 sg13_hv_nmos w=4e-6 l=1e-6 ng=1 m=1
Cvbg vbg 0 20f

* RING PHASES
* Running the ring with its control and bias costs more than the buffers, so ph0, ph1 and ph3 replay
* the ring's own waveform (ph1 of the ring_vco testbench near 3.2 GHz) as its first five harmonics, at fclk.
* Delays are the recorded phase lags, ph0 leading ph1 by 0.127 of a period and ph3 lagging it by 0.245.
.subckt ring_phase out VCC delay=0
Bphase out 0 V=max(v(VCC) - {ring_top} - {ring_swing}*(0.5019
+ + 0.5025*cos({2*pi/tin}*(time - {delay}) + 1.5378) + 0.0395*cos({4*pi/tin}*(time - {delay}) - 1.7897)
+ + 0.0271*cos({6*pi/tin}*(time - {delay}) + 2.3552) + 0.0074*cos({8*pi/tin}*(time - {delay}) + 0.2973)
+ + 0.0093*cos({10*pi/tin}*(time - {delay}) - 1.9297)), 0)
.ends ring_phase
Xph0p ph0p VCC ring_phase delay={0.873*tin}
Xph0n ph0n VCC ring_phase delay={0.373*tin}
Xph1p ph1p VCC ring_phase delay=0
Xph1n ph1n VCC ring_phase delay={0.5*tin}
Xph3p ph3p vcc ring_phase delay={0.245*tin}
Xph3n ph3n vcc ring_phase delay={0.745*tin}

* BUFFERS UNDER TEST
Xrb_ret ph0p ph0n iba ra_p ra_n vcca 0 ring_buf
Xrb_psc ph1p ph1n ibb rb_p rb_n vccb 0 ring_buf
Xrb_out ph3p ph3n ibc rc_p rc_n vccc 0 ring_buf

* RETIMER FLOP
* D stands for tcq, the once-a-cycle output of the prescaler's flop, at the converter's CML levels.
Vtc tc 0 PULSE(0 {vdd} 3n 60p 60p 1.25n 10n)
Xm2c_tc tc ibm1 d_p d_n vcc vdd 0 cmos2cml
Xdff_ret d_p d_n ra_p ra_n vcc vcc ibd1 fbq_p fbq_n vcc 0 cml_dff
Xc2c_fb fbq_p fbq_n ibk1 fb_pfd vcc vdd 0 cml2cmos

* PRESCALER DIVIDING BY 4
Vmc mc 0 0
Xm2c_mc mc ibm0 mc_p mc_n vcc vdd 0 cmos2cml
Xpsc rb_p rb_n mc_p mc_n ibp pout_p pout_n vcc 0 presc45
Xc2c_clk pout_p pout_n ibk0 cntclk vcc vdd 0 cml2cmos

* OUTPUT BUFFER
* pads and the serializer's clock input, 150 fF a side
Xout rc_p rc_n ibo clk_out_p clk_out_n vcc 0 out_buf
Cop clk_out_p 0 150f
Con clk_out_n 0 150f

* WIRE LOADS
Xw_ph0p ph0p 0 cparasitic C=8f
Xw_ph0n ph0n 0 cparasitic C=8f
Xw_ph1p ph1p 0 cparasitic C=8f
Xw_ph1n ph1n 0 cparasitic C=8f
Xw_ph3p ph3p 0 cparasitic C=8f
Xw_ph3n ph3n 0 cparasitic C=8f
Xw_retclk_p ra_p 0 cparasitic C=8f
Xw_retclk_n ra_n 0 cparasitic C=8f
Xw_pscclk_p rb_p 0 cparasitic C=8f
Xw_pscclk_n rb_n 0 cparasitic C=8f
Xw_outclk_p rc_p 0 cparasitic C=15f
Xw_outclk_n rc_n 0 cparasitic C=15f
Xw_clk_out_p clk_out_p 0 cparasitic C=30f
Xw_clk_out_n clk_out_n 0 cparasitic C=30f
Xw_tcq_p d_p 0 cparasitic C=8f
Xw_tcq_n d_n 0 cparasitic C=8f
Xw_fbq_p fbq_p 0 cparasitic C=8f
Xw_fbq_n fbq_n 0 cparasitic C=8f
Xw_fb_pfd fb_pfd 0 cparasitic C=15f
Xw_pout_p pout_p 0 cparasitic C=15f
Xw_pout_n pout_n 0 cparasitic C=15f
Xw_mc_p mc_p 0 cparasitic C=8f
Xw_mc_n mc_n 0 cparasitic C=8f
Xw_cntclk cntclk 0 cparasitic C=8f
Xw_iba iba 0 cparasitic C=15f
Xw_ibb ibb 0 cparasitic C=15f
Xw_ibc ibc 0 cparasitic C=15f

.control
set num_threads=1
tran 2p 10n
let v0 = v(ph0p) - v(ph0n)
let v1 = v(ph1p) - v(ph1n)
let v3 = v(ph3p) - v(ph3n)
let va = v(ra_p) - v(ra_n)
let vb = v(rb_p) - v(rb_n)
let vc = v(rc_p) - v(rc_n)

* DELAYS FROM EACH BUFFER'S OWN PHASE
meas tran tin_r when v0=0 rise=20
meas tran tin_f when v0=0 fall=20
meas tran t1_r when v1=0 rise=20
meas tran t3_r when v3=0 rise=20
meas tran ta_r when va=0 rise=1 from=$&tin_r
meas tran ta_f when va=0 fall=1 from=$&tin_f
meas tran tb_r when vb=0 rise=1 from=$&t1_r
meas tran tc_r when vc=0 rise=1 from=$&t3_r
let delay_retimer_ps = (ta_r - tin_r) * 1e12
let delay_retimer_fall_ps = (ta_f - tin_f) * 1e12
let delay_prescaler_ps = (tb_r - t1_r) * 1e12
let delay_output_ps = (tc_r - t3_r) * 1e12

* LEVELS AND EDGES
meas tran swing_hi max v(ra_p) from=8n to=10n
meas tran swing_lo min v(ra_p) from=8n to=10n
let swing_mv = (swing_hi - swing_lo) * 1e3
meas tran t20 when va=-0.18 rise=20
meas tran t80 when va=0.18 rise=1 from=$&t20
let rise_20_80_ps = (t80 - t20) * 1e12

* SUPPLY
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

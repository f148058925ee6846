divider: prescaler, converters, swallow counter and feedback flops as wired in pll_top

.param fin=2.8e9
.param n_div=28
.param tin={1/fin}
.param tstop=62n

* PROGRAM WORDS FROM N
.param pcode={floor(n_div/4)-6}
.param scode={n_div-4*floor(n_div/4)}
.param p1v={floor(pcode/2)}
.param p0v={pcode-2*floor(pcode/2)}
.param s1v={floor(scode/2)}
.param s0v={scode-2*floor(scode/2)}

* RING PHASE LEVELS AT THE CORNER
* Top level and swing of the ring phases near 3.2 GHz on the ring_vco testbench: band 9 at typical, 2 at slow
* and 17 at fast, VCTRL 1.3 V, strength 0. The shape is the typical one, within 6 mV of the others.
.param ring_top={vcc < 2.45 ? 0.0142 : 0.0160}
.param ring_swing={vcc < 2.45 ? 0.2500 : (vcc > 2.55 ? 0.2940 : 0.2650)}

* SUPPLIES
* The divider's supplies ramp from zero, so the counter starts from whatever state power-up leaves.
* The bias block sits on its own steady supplies so that the operating point solves its loop.
Vcc VCC 0 PWL(0 0 1n {vcc})
Vdd VDD 0 PWL(0 0 1n {vdd})
Vpsc VCCP 0 PWL(0 0 1n {vcc})
Vcnt VDDC 0 PWL(0 0 1n {vdd})
Vccb VCCB 0 {vcc}
Vddb VDDB 0 {vdd}

* BIAS
Xbias VDDB sp sp sp ib_rb0 ib_rb1 sp sp ib_psc ib_dff0 ib_dff1 sp ib_c2c0 ib_c2c1 sp ib_m2c0 ib_m2c1 sp iref_cp vbg VCCB VDDB 0 bias
XMsp sp sp 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=8
XMcp iref_cp iref_cp 0 0 sg13_hv_nmos w=4e-6 l=1e-6 ng=1 m=1
Cvbg vbg 0 20f

* RING PHASES
* Running the ring with its control and bias costs more than the divider for every N, so ph0 and ph1 replay
* the ring's own waveform (ph1 of the ring_vco testbench near 3.2 GHz) as its first five harmonics, at fin.
* Delays are the recorded phase lags, ph0 leading ph1 by 0.127 of a period.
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

* RING BUFFERS
Xrb_psc ph1p ph1n ib_rb1 pscclk_p pscclk_n VCC 0 ring_buf
Xrb_ret ph0p ph0n ib_rb0 retclk_p retclk_n VCC 0 ring_buf

* PROGRAM PINS
Vp0 p0 0 {p0v*vdd}
Vp1 p1 0 {p1v*vdd}
Vs0 s0 0 {s0v*vdd}
Vs1 s1 0 {s1v*vdd}

* DIVIDER LOOP
Xpsc pscclk_p pscclk_n mc_p mc_n ib_psc pout_p pout_n VCCP 0 presc45
Xc2c_clk pout_p pout_n ib_c2c0 cntclk VCC VDD 0 cml2cmos
Xcnt cntclk p0 p1 s0 s1 mc tc VDDC 0 swallow_cnt
Xm2c_mc mc ib_m2c0 mc_p mc_n VCC VDD 0 cmos2cml
Xm2c_tc tc ib_m2c1 tc_p tc_n VCC VDD 0 cmos2cml

* FEEDBACK FLOPS
* tc is retimed on the prescaler output and then on ph0, with both clears tied off as at the top level
Xdff_psc tc_p tc_n pout_p pout_n VCC VCC ib_dff0 tcq_p tcq_n VCC 0 cml_dff
Xdff_ret tcq_p tcq_n retclk_p retclk_n VCC VCC ib_dff1 fbq_p fbq_n VCC 0 cml_dff
Xc2c_fb fbq_p fbq_n ib_c2c1 fb_pfd VCC VDD 0 cml2cmos

* WIRE LOADS
Xw_pscclk_p pscclk_p 0 cparasitic C=8f
Xw_pscclk_n pscclk_n 0 cparasitic C=8f
Xw_retclk_p retclk_p 0 cparasitic C=8f
Xw_retclk_n retclk_n 0 cparasitic C=8f
Xw_pout_p pout_p 0 cparasitic C=15f
Xw_pout_n pout_n 0 cparasitic C=15f
Xw_mc_p mc_p 0 cparasitic C=8f
Xw_mc_n mc_n 0 cparasitic C=8f
Xw_tc_p tc_p 0 cparasitic C=8f
Xw_tc_n tc_n 0 cparasitic C=8f
Xw_tcq_p tcq_p 0 cparasitic C=8f
Xw_tcq_n tcq_n 0 cparasitic C=8f
Xw_fbq_p fbq_p 0 cparasitic C=8f
Xw_fbq_n fbq_n 0 cparasitic C=8f
Xw_cntclk cntclk 0 cparasitic C=8f
Xw_mc mc 0 cparasitic C=4f
Xw_tc tc 0 cparasitic C=4f
Xw_fb_pfd fb_pfd 0 cparasitic C=15f
Xw_ib_rb0 ib_rb0 0 cparasitic C=15f
Xw_ib_rb1 ib_rb1 0 cparasitic C=15f
Xw_ib_psc ib_psc 0 cparasitic C=15f
Xw_ib_dff0 ib_dff0 0 cparasitic C=15f
Xw_ib_dff1 ib_dff1 0 cparasitic C=15f
Xw_ib_c2c0 ib_c2c0 0 cparasitic C=15f
Xw_ib_c2c1 ib_c2c1 0 cparasitic C=15f
Xw_ib_m2c0 ib_m2c0 0 cparasitic C=15f
Xw_ib_m2c1 ib_m2c1 0 cparasitic C=15f

.tran 5p {tstop} 0 5p
.options method=trap

* Power-up can leave a few short terminal counts in the first 3 ns, so counting starts at 4 ns and skips the
* first count, which may be partial.
.meas tran period_a trig v(tc) val={vdd/2} td=4n rise=2 targ v(tc) val={vdd/2} td=4n rise=3
.meas tran period_b trig v(tc) val={vdd/2} td=4n rise=3 targ v(tc) val={vdd/2} td=4n rise=4
.meas tran count_a param='period_a*fin'
.meas tran count_b param='period_b*fin'
.meas tran ipsc avg i(Vpsc) from=10n to={tstop}
.meas tran icnt avg i(Vcnt) from=10n to={tstop}
.meas tran presc_mw param='-1000*ipsc*vcc'
.meas tran counter_mw param='-1000*icnt*vdd'

.control
set num_threads=1
run
let outd = v(pout_p) - v(pout_n)
let ckd = v(pscclk_p) - v(pscclk_n)
let mcd = v(mc_p) - v(mc_n)
let tcd = v(tc_p) - v(tc_n)
let fbd = v(fbq_p) - v(fbq_n)
wrdata divider_waves outd ckd mcd tcd v(tc) v(cntclk) fbd v(fb_pfd)

* INPUT PERIOD FROM THE CLOCK ITSELF
meas tran t_ck5 when ckd=0 rise=20
meas tran t_ck6 when ckd=0 rise=21
let tin_s = t_ck6 - t_ck5

* PATH FROM THE COUNTER CLOCK EDGE TO TC AT THE CML SIDE
* Edges are taken after the second terminal count from 4 ns, clear of the power-up transient.
meas tran t_settled when v(tc)=0.6 rise=2 from=4n
meas tran t_tc when tcd=0 rise=1 from=$&t_settled
meas tran t_out when outd=0 rise=last to=$&t_tc
meas tran t_clk when ckd=0 rise=last to=$&t_out
let presc_delay_ps = 1e12*(t_out - t_clk)
let tc_path_ps = 1e12*(t_tc - t_out)
print presc_delay_ps tc_path_ps

* MC PATH, ONLY WHEN S IS NOT ZERO
* The window closes four input periods after the sampling edge, setup not subtracted.
let swallow = vecmax(v(s0)) + vecmax(v(s1))
if swallow > 0.1
  meas tran t_mc when mcd=0 rise=1 from=$&t_settled
  meas tran t_mcout when outd=0 rise=last to=$&t_mc
  meas tran t_mcf when mcd=0 fall=1 from=$&t_settled
  meas tran t_mcfout when outd=0 rise=last to=$&t_mcf
  let mc_path_ps = 1e12*(t_mc - t_mcout)
  let mc_fall_ps = 1e12*(t_mcf - t_mcfout)
  if mc_fall_ps > mc_path_ps
    let mc_path_ps = mc_fall_ps
  end
  let mc_margin_ps = 1e12*4*tin_s - presc_delay_ps - mc_path_ps
  print mc_path_ps mc_margin_ps
end
let path_margin_ps = 1e12*4*tin_s - presc_delay_ps - tc_path_ps
print path_margin_ps
* Batch mode runs the deck again after this block unless it quits here.
quit
.endc

.end

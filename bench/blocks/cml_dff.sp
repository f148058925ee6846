cml_dff testbench, toggling at 3.2 GHz on the retimer clock and cleared as in the reference path
.param fclk=3.2e9 tin={1/fclk} fref=100e6 per={1/fref} edge=100p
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
Vcct vcct 0 PWL(0 0 1n {vcc})
Vccr vccr 0 PWL(0 0 1n {vcc})
Vcc_bias vcc_bias 0 {vcc}
Vdd_bias vdd_bias 0 {vdd}

* BIAS
Xbias vdd_bias ibv ibp ibf ibb sp sp ibrb sp sp ibt ibr sp ibkt ibkr sp sp sp iref_cp vbg vcc_bias vdd_bias 0 bias
XMsp sp sp 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=9
XMcp iref_cp iref_cp 0 0 sg13_hv_nmos w=4e-6 l=1e-6 ng=1 m=1
Cvbg vbg 0 20f

* RING PHASES
* Running the ring with its control and bias costs more than the flops, so ph0 replays
* the ring's own waveform (ph1 of the ring_vco testbench near 3.2 GHz) as its first five harmonics, at fclk.
.subckt ring_phase out VCC delay=0
Bphase out 0 V=max(v(VCC) - {ring_top} - {ring_swing}*(0.5019
+ + 0.5025*cos({2*pi/tin}*(time - {delay}) + 1.5378) + 0.0395*cos({4*pi/tin}*(time - {delay}) - 1.7897)
+ + 0.0271*cos({6*pi/tin}*(time - {delay}) + 2.3552) + 0.0074*cos({8*pi/tin}*(time - {delay}) + 0.2973)
+ + 0.0093*cos({10*pi/tin}*(time - {delay}) - 1.9297)), 0)
.ends ring_phase
Xph0p ph0p VCC ring_phase delay={0.873*tin}
Xph0n ph0n VCC ring_phase delay={0.373*tin}

* TOGGLE FLOP ON THE RETIMER CLOCK, UNUSED CLEAR TIED TO VCC ON BOTH SIDES
* The loop never toggles a flop at the clock rate. This flop is the speed test, clocked by ph0's ring_buf.
Xrb_ret ph0p ph0n ibb ck_p ck_n vcc 0 ring_buf
Xt tq_n tq_p ck_p ck_n vcc vcc ibt tq_p tq_n vcct 0 cml_dff
* a short kick sets the flop's first state, because the operating point leaves it balanced
Ikick tq_n 0 PULSE(0 0.3m 1.2n 20p 20p 60p 1)
Xkt tq_p tq_n ibkt tq_cmos vcc vdd 0 cml2cmos

* RING BIAS AND BAND FOR THE PULSE GENERATOR'S REPLICA STAGES
* vco_vi at VCTRL 1.3 V through the loop filter, loaded by the ring's mirror inputs (isig 7 x 2 um, icc 7 x 1 um)
* and on the bias block's steady supply, so that the operating point settles its mirror gate. The band bits
* put a ring near 3.2 GHz: band 9 at typical, 2 at slow and 17 at fast.
.param band={vcc < 2.45 ? 2 : (vcc > 2.55 ? 17 : 9)}
Vctrl c1 0 1.3
Xlpf vctrl c1 0 lpf
Xvi vctrl ibv isig icc vcc_bias 0 vco_vi
XMrs isig isig 0 0 sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 m=7
XMrc icc icc 0 0 sg13_hv_nmos w=1e-6 l=0.5e-6 ng=1 m=7
Vb0 b0h 0 {(floor(band/1)-2*floor(band/2))*vcc}
Vb1 b1h 0 {(floor(band/2)-2*floor(band/4))*vcc}
Vb2 b2h 0 {(floor(band/4)-2*floor(band/8))*vcc}
Vb3 b3h 0 {(floor(band/8)-2*floor(band/16))*vcc}
Vb4 b4h 0 {(floor(band/16)-2*floor(band/32))*vcc}
Xw_isig isig 0 cparasitic C=15f
Xw_icc icc 0 cparasitic C=15f

* REPLICA FLOP IN THE REFERENCE PATH
* D_p at VCC, D_n and the clear from rl_pulsegen, clock from ctr through its ring_buf, all from the reference
Vref src 0 PULSE(0 {vdd} 1n {edge} {edge} {per/2-edge} {per})
Rref src ref_in 50
Xref ref_in ibf ref_p ref_n vcc vdd 0 ref_buf
Xpg ref_p ref_n ibp isig icc b0h b1h b2h b3h b4h rl_p rl_n ctr_p ctr_n clr_p clr_n vcc 0 rl_pulsegen
* realignment pair bases of ring stage 0, estimated at 30 fF a side
Crp rl_p 0 30f
Crn rl_n 0 30f
Xrb_rep ctr_p ctr_n ibrb rck_p rck_n vcc 0 ring_buf
Xr vcc clr_p rck_p rck_n clr_p clr_n ibr rq_p rq_n vccr 0 cml_dff
Xkr rq_p rq_n ibkr rq_cmos vcc vdd 0 cml2cmos

* WIRE LOADS
Xw_ph0p ph0p 0 cparasitic C=8f
Xw_ph0n ph0n 0 cparasitic C=8f
Xw_ck_p ck_p 0 cparasitic C=8f
Xw_ck_n ck_n 0 cparasitic C=8f
Xw_tq_p tq_p 0 cparasitic C=8f
Xw_tq_n tq_n 0 cparasitic C=8f
Xw_tq_cmos tq_cmos 0 cparasitic C=15f
Xw_ref_in ref_in 0 cparasitic C=30f
Xw_ref_p ref_p 0 cparasitic C=15f
Xw_ref_n ref_n 0 cparasitic C=15f
Xw_rl_p rl_p 0 cparasitic C=15f
Xw_rl_n rl_n 0 cparasitic C=15f
Xw_ctr_p ctr_p 0 cparasitic C=8f
Xw_ctr_n ctr_n 0 cparasitic C=8f
Xw_clr_p clr_p 0 cparasitic C=8f
Xw_clr_n clr_n 0 cparasitic C=8f
Xw_ctrb_p rck_p 0 cparasitic C=8f
Xw_ctrb_n rck_n 0 cparasitic C=8f
Xw_refq_p rq_p 0 cparasitic C=8f
Xw_refq_n rq_n 0 cparasitic C=8f
Xw_ref_pfd rq_cmos 0 cparasitic C=15f
Xw_ibt ibt 0 cparasitic C=15f
Xw_ibr ibr 0 cparasitic C=15f

.control
set num_threads=1
tran 2p 14n
let vck = v(ck_p) - v(ck_n)
let vtq = v(tq_p) - v(tq_n)
let vrck = v(rck_p) - v(rck_n)
let vclr = v(clr_p) - v(clr_n)
let vrq = v(rq_p) - v(rq_n)

* TOGGLE AT 3.2 GHZ
meas tran tq1 when vtq=0 rise=6
meas tran tq2 when vtq=0 rise=7
meas tran tck_r when vck=0 rise=13
meas tran tckq when vtq=0 cross=1 from=$&tck_r
meas tran tck1 when vck=0 rise=14
meas tran tckq1 when vtq=0 cross=1 from=$&tck1
let q_period_ps = (tq2 - tq1) * 1e12
let clk_to_q_ps = (tckq - tck_r) * 1e12
let clk_to_q_next_ps = (tckq1 - tck1) * 1e12
meas tran tq_hi max v(tq_p) from=5n to=8n
meas tran tq_lo min v(tq_p) from=5n to=8n
let q_swing_mv = (tq_hi - tq_lo) * 1e3
meas tran ccmos_hi max v(tq_cmos) from=5n to=8n
meas tran ccmos_lo min v(tq_cmos) from=5n to=8n

* CLEAR
* The clear follows the reference's falling edge at 6 ns, and ctr's next edge at 11 ns sets q again.
meas tran tclr when vclr=0.2 rise=1 from=5n
meas tran tclr_f when vclr=0.2 fall=1 from=$&tclr
meas tran tclrq when vrq=0 fall=1 from=$&tclr
meas tran trck when vrck=0 rise=1 from=10n
meas tran trq when vrq=0 rise=1 from=$&trck
let clear_to_q_ps = (tclrq - tclr) * 1e12
let clk_to_q_after_clear_ps = (trq - trck) * 1e12

* HEADROOM AFTER THE SUPPLY RAMP
let vce_clear = v(xr.sclc) - v(xr.stail)
let vce_cascode = v(rq_p) - v(xr.sclc)
let vce_clear_ref = v(vccr) - v(xr.clrt)
let vce_clear_pair = v(xr.clry) - v(xr.clrt)
let vce_clock_follower = v(vccr) - v(xr.ckp)
meas tran vce_clear_max max vce_clear from=2n to=14n
meas tran vce_cascode_max max vce_cascode from=2n to=14n
meas tran vce_clear_ref_max max vce_clear_ref from=2n to=14n
meas tran vce_clear_pair_min min vce_clear_pair from=2n to=14n
meas tran vce_clock_follower_max max vce_clock_follower from=2n to=14n
meas tran vds_latch_tail_min min v(xr.stail) from=2n to=14n
let clock_high = (v(xt.ckp) + v(xt.ckn)) / 2 + abs(v(xt.ckp) - v(xt.ckn)) / 2
let tied_margin = clock_high - v(xt.clrv)
meas tran tied_margin_min min tied_margin from=1n to=14n
let replica_high = (v(xr.ckp) + v(xr.ckn)) / 2 + abs(v(xr.ckp) - v(xr.ckn)) / 2
let asserted_margin = v(xr.clrv) - replica_high
meas tran asserted_margin_max max asserted_margin from=$&tclr to=$&tclr_f

* SUPPLY
meas tran icc_t avg i(Vcct) from=5n to=14n
meas tran vsup avg v(vcct) from=5n to=14n
let current_ma = -icc_t * 1e3
let power_mw = -icc_t * vsup * 1e3

echo q_period_ps = $&q_period_ps
echo clk_to_q_ps = $&clk_to_q_ps
echo clk_to_q_next_ps = $&clk_to_q_next_ps
echo q_swing_mv = $&q_swing_mv
echo clear_to_q_ps = $&clear_to_q_ps
echo clk_to_q_after_clear_ps = $&clk_to_q_after_clear_ps
echo vce_clear_max = $&vce_clear_max
echo vce_cascode_max = $&vce_cascode_max
echo vce_clear_ref_max = $&vce_clear_ref_max
echo vce_clear_pair_min = $&vce_clear_pair_min
echo vce_clock_follower_max = $&vce_clock_follower_max
echo vds_latch_tail_min = $&vds_latch_tail_min
echo tied_clear_margin_v = $&tied_margin_min
echo asserted_clear_margin_v = $&asserted_margin_max
echo cmos_high = $&ccmos_hi
echo cmos_low = $&ccmos_lo
echo current_ma = $&current_ma
echo power_mw = $&power_mw
.endc
.end

presc45: divide ratio, output swing and supply current at 3.2 GHz, clocked and loaded as in pll_top

.param fin=3.2e9
.param tin={1/fin}
.param tmode=20n

* RING PHASE LEVELS AT THE CORNER
* Top level and swing of the ring phases near 3.2 GHz on the ring_vco testbench: band 9 at typical, 2 at slow
* and 17 at fast, VCTRL 1.3 V, strength 0. The shape is the typical one, within 6 mV of the others.
.param ring_top={vcc < 2.45 ? 0.0142 : 0.0160}
.param ring_swing={vcc < 2.45 ? 0.2500 : (vcc > 2.55 ? 0.2940 : 0.2650)}

* SUPPLIES
* The blocks' supplies ramp from zero, because the operating point of the latches fails at the fast corner.
* The bias block sits on its own steady supplies so that the operating point solves its loop.
Vcc VCC 0 PWL(0 0 1n {vcc})
Vdd VDD 0 PWL(0 0 1n {vdd})
Vpsc VCCP 0 PWL(0 0 1n {vcc})
Vccb VCCB 0 {vcc}
Vddb VDDB 0 {vdd}

* BIAS
Xbias VDDB sp sp sp sp ib_rb1 sp sp ib_psc ib_dff0 sp sp ib_c2c0 sp sp ib_m2c0 ib_m2c1 sp iref_cp vbg VCCB VDDB 0 bias
XMsp sp sp 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=11
XMcp iref_cp iref_cp 0 0 sg13_hv_nmos w=4e-6 l=1e-6 ng=1 m=1
Cvbg vbg 0 20f

* RING PHASES
* Running the ring with its control and bias costs more than the prescaler, so ph1 replays
* the ring's own waveform (ph1 of the ring_vco testbench near 3.2 GHz) as its first five harmonics, at fin.
.subckt ring_phase out VCC delay=0
Bphase out 0 V=max(v(VCC) - {ring_top} - {ring_swing}*(0.5019
+ + 0.5025*cos({2*pi/tin}*(time - {delay}) + 1.5378) + 0.0395*cos({4*pi/tin}*(time - {delay}) - 1.7897)
+ + 0.0271*cos({6*pi/tin}*(time - {delay}) + 2.3552) + 0.0074*cos({8*pi/tin}*(time - {delay}) + 0.2973)
+ + 0.0093*cos({10*pi/tin}*(time - {delay}) - 1.9297)), 0)
.ends ring_phase
Xph1p ph1p VCC ring_phase delay=0
Xph1n ph1n VCC ring_phase delay={0.5*tin}
Xrb_psc ph1p ph1n ib_rb1 pscclk_p pscclk_n VCC 0 ring_buf

* MODE CONTROL, DIVIDE BY 4 THEN BY 5
* The counter never holds MC for 20 ns, so the mode comes from a CMOS step with the counter's own
* edge rate and reaches the prescaler through its converter.
Vmode mode 0 PULSE(0 {vdd} {tmode} 60p 60p 1 2)
Xm2c_mc mode ib_m2c0 mc_p mc_n VCC VDD 0 cmos2cml

* DEVICE UNDER TEST
Xpsc pscclk_p pscclk_n mc_p mc_n ib_psc pout_p pout_n VCCP 0 presc45

* LOADS
* the counter's converter and counter, and the flop that retimes tc on the prescaler output
Xc2c_clk pout_p pout_n ib_c2c0 cntclk VCC VDD 0 cml2cmos
Vp0 p0 0 0
Vp1 p1 0 {vdd}
Vs0 s0 0 0
Vs1 s1 0 0
Xcnt cntclk p0 p1 s0 s1 mc tc VDD 0 swallow_cnt
Xm2c_tc tc ib_m2c1 tc_p tc_n VCC VDD 0 cmos2cml
Xdff_psc tc_p tc_n pout_p pout_n VCC VCC ib_dff0 tcq_p tcq_n VCC 0 cml_dff

* WIRE LOADS
Xw_pscclk_p pscclk_p 0 cparasitic C=8f
Xw_pscclk_n pscclk_n 0 cparasitic C=8f
Xw_pout_p pout_p 0 cparasitic C=15f
Xw_pout_n pout_n 0 cparasitic C=15f
Xw_mc_p mc_p 0 cparasitic C=8f
Xw_mc_n mc_n 0 cparasitic C=8f
Xw_mode mode 0 cparasitic C=4f
Xw_cntclk cntclk 0 cparasitic C=8f
Xw_mc mc 0 cparasitic C=4f
Xw_tc tc 0 cparasitic C=4f
Xw_tc_p tc_p 0 cparasitic C=8f
Xw_tc_n tc_n 0 cparasitic C=8f
Xw_tcq_p tcq_p 0 cparasitic C=8f
Xw_tcq_n tcq_n 0 cparasitic C=8f
Xw_ib_rb1 ib_rb1 0 cparasitic C=15f
Xw_ib_psc ib_psc 0 cparasitic C=15f
Xw_ib_dff0 ib_dff0 0 cparasitic C=15f
Xw_ib_c2c0 ib_c2c0 0 cparasitic C=15f
Xw_ib_m2c0 ib_m2c0 0 cparasitic C=15f
Xw_ib_m2c1 ib_m2c1 0 cparasitic C=15f

.tran 5p 52n 0 5p
.options method=trap

.meas tran t4 trig v(pout_p) val={vcc-0.15} rise=10 targ v(pout_p) val={vcc-0.15} rise=14
.meas tran t5 trig v(pout_p) val={vcc-0.15} rise=30 targ v(pout_p) val={vcc-0.15} rise=34
.meas tran ratio_mc_low param='t4/(4*tin)'
.meas tran ratio_mc_high param='t5/(4*tin)'
.meas tran out_high max v(pout_p) from=5n to=15n
.meas tran out_low min v(pout_p) from=5n to=15n
.meas tran swing_mv param='1000*(out_high-out_low)'
.meas tran icc_avg avg i(Vpsc) from=5n to=50n
.meas tran power_mw param='-1000*icc_avg*vcc'

.control
set num_threads=1
run
wrdata presc45_waves v(pout_p) v(pout_n) v(pscclk_p) v(mc_n)
* Batch mode runs the deck again after this block unless it quits here.
quit
.endc

.end
